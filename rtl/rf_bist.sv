// ============================================================================
// rf_bist.sv    March C self-test engine and macro pin muxes
// ============================================================================

module rf_bist (
    input  logic        CLK,
    input  logic        BIST_START,

    // User side
    input  logic [3:0]  RA_IN,
    input  logic [3:0]  WA_IN,
    input  logic [15:0] WD_IN,
    input  logic        WE_IN,
    input  logic        MS_IN,

    // Macro side
    output logic [3:0]  RA,
    output logic [3:0]  WA,
    output logic [15:0] WD,
    output logic        WE,
    output logic        MS,
    input  logic [15:0] DOUT,

    // Result
    output logic        BIST_DONE,
    output logic        BIST_PASS
);

    // ------------------------------------------------------------------------
    // Elements
    // ------------------------------------------------------------------------

    localparam logic [3:0] W0_ANY    = 4'd0;    // w0
    localparam logic [3:0] R0W1_UP   = 4'd1;    // up r0w1
    localparam logic [3:0] R1W0_UP   = 4'd2;    // up r1w0
    localparam logic [3:0] R0W1_DOWN = 4'd3;    // down r0w1
    localparam logic [3:0] R1W0_DOWN = 4'd4;    // down r1w0
    localparam logic [3:0] R0_ANY    = 4'd5;    // r0
    localparam logic [3:0] W110_R0   = 4'd6;    // w1 w1 w0 r0 on each word
    localparam logic [3:0] W1_ANY    = 4'd7;    // w1 background
    localparam logic [3:0] W000_R0   = 4'd8;    // w0 w0 w0 r0 on each word
    localparam logic [3:0] DRAIN     = 4'd9;    // last compare
    localparam logic [3:0] DONE      = 4'd10;   // pins returned
    localparam logic [3:0] HOLD      = 4'd15;   // BIST_START high

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [3:0] element;
    logic [3:0] count;          // word counter, always counts up
    logic [1:0] step;           // cycle within a word of the history elements
    logic       check_valid;    // DOUT holds a word to compare at this edge
    logic       check_expect;
    logic [3:0] check_element;  // element of that read, testbench only
    logic       fail;

    logic       history;
    logic       down;
    logic [3:0] address;
    logic       last_cycle;
    logic       read_now;
    logic       expect_now;
    logic       write_now;
    logic       data_now;
    logic [3:0] read_address;
    logic       mismatch;

    // ------------------------------------------------------------------------
    // Decode of the present cycle
    // ------------------------------------------------------------------------

    // A history element spends three cycles on each word. Its read of word
    // n - 1 shares the first write cycle of word n, and one cycle after word
    // 15 (step 3) reads the last word.
    always_comb begin
        history    = (element == W110_R0) || (element == W000_R0);
        down       = (element == R0W1_DOWN) || (element == R1W0_DOWN);
        address    = down ? ~count : count;
        last_cycle = history ? (step == 2'd3) : (count == 4'd15);

        read_now   = 1'b0;
        expect_now = 1'b0;
        write_now  = 1'b0;
        data_now   = 1'b0;

        case (element)
            W0_ANY:    begin write_now = 1'b1;                                         end
            R0W1_UP:   begin write_now = 1'b1; data_now = 1'b1; read_now = 1'b1;       end
            R1W0_UP:   begin write_now = 1'b1; read_now = 1'b1; expect_now = 1'b1;     end
            R0W1_DOWN: begin write_now = 1'b1; data_now = 1'b1; read_now = 1'b1;       end
            R1W0_DOWN: begin write_now = 1'b1; read_now = 1'b1; expect_now = 1'b1;     end
            R0_ANY:    begin read_now = 1'b1;                                          end
            W1_ANY:    begin write_now = 1'b1; data_now = 1'b1;                        end
            W110_R0, W000_R0: begin
                write_now = (step != 2'd3);
                data_now  = (element == W110_R0) && (step < 2'd2);
                read_now  = ((step == 2'd0) && (count != 4'd0)) || (step == 2'd3);
            end
            default:   ;
        endcase

        read_address = (history && step == 2'd0) ? count - 4'd1 : address;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK) begin
        if (BIST_START) begin
            element <= HOLD;
            count   <= 4'd0;
            step    <= 2'd0;
        end else begin
            case (element)
                HOLD:    element <= W0_ANY;
                DRAIN:   element <= DONE;
                DONE:    element <= DONE;
                default: begin
                    if (last_cycle)
                        element <= element + 4'd1;

                    if (!history) begin
                        count <= count + 4'd1;
                    end else if (step == 2'd3) begin
                        step  <= 2'd0;
                        count <= 4'd0;
                    end else if (step == 2'd2 && count != 4'd15) begin
                        step  <= 2'd0;
                        count <= count + 4'd1;
                    end else begin
                        step  <= step + 2'd1;
                    end
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Compare
    // ------------------------------------------------------------------------

    // The macro reads at the edge after a command leaves here, and DOUT holds
    // that word until the next read's access time, so it is compared one
    // edge later still. The AND keeps an unknown DOUT out of the flag while
    // no compare is due, and lets it through when one is.
    assign mismatch = check_valid & (|(DOUT ^ {16{check_expect}}));

    always_ff @(posedge CLK) begin
        if (BIST_START) begin
            check_valid <= 1'b0;
            fail        <= 1'b0;
        end else begin
            check_valid <= read_now;
            fail        <= fail | mismatch;
        end
        check_expect  <= expect_now;
        check_element <= element;
    end

    // ------------------------------------------------------------------------
    // Pin muxes and result
    // ------------------------------------------------------------------------

    assign BIST_DONE = (element == DONE);
    assign BIST_PASS = BIST_DONE & ~fail;

    assign RA = BIST_DONE ? RA_IN : read_address;
    assign WA = BIST_DONE ? WA_IN : address;
    assign WD = BIST_DONE ? WD_IN : {16{data_now}};
    assign WE = BIST_DONE ? WE_IN : write_now;
    assign MS = BIST_DONE ? MS_IN : 1'b1;

endmodule
