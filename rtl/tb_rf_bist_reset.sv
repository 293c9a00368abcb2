// ============================================================================
// tb_rf_bist_reset.sv    Unknown outputs of rf_bist after a BIST_START pulse
// ============================================================================

`timescale 1ns/1ps

module tb_rf_bist_reset;

    localparam real PERIOD_NS    = 10.0;
    localparam int  PULSE_EDGES  = 3;
    localparam int  TEST_EDGES   = 212;
    localparam int  USER_EDGES   = 24;
    localparam int  OUTPUT_BITS  = 28;

    // ------------------------------------------------------------------------
    // Engine and model
    // ------------------------------------------------------------------------

    logic        CLK = 1'b0;
    logic        BIST_START;
    logic [3:0]  RA_IN, WA_IN;
    logic [15:0] WD_IN;
    logic        WE_IN, MS_IN;
    logic [3:0]  RA, WA;
    logic [15:0] WD;
    logic        WE, MS;
    logic [15:0] DOUT;
    logic        BIST_DONE, BIST_PASS;

    rf_bist u_bist (
        .CLK(CLK), .BIST_START(BIST_START),
        .RA_IN(RA_IN), .WA_IN(WA_IN), .WD_IN(WD_IN), .WE_IN(WE_IN), .MS_IN(MS_IN),
        .RA(RA), .WA(WA), .WD(WD), .WE(WE), .MS(MS), .DOUT(DOUT),
        .BIST_DONE(BIST_DONE), .BIST_PASS(BIST_PASS)
    );

    rf_model u_model (
        .CLK(CLK), .RA(RA), .WA(WA), .WD(WD), .WE(WE), .MS(MS), .DOUT(DOUT)
    );

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Count of unknown output bits
    // ------------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] outputs;
    assign outputs = {RA, WA, WD, WE, MS, BIST_DONE, BIST_PASS};

    bit counting = 1'b0;
    int unknowns = 0;
    int edges    = 0;

    always @(posedge CLK)
        if (counting) begin
            edges++;
            foreach (outputs[index])
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknowns++;
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        BIST_START = 1'b0;
        RA_IN      = 4'd3;
        WA_IN      = 4'd12;
        WD_IN      = 16'h5AA5;
        WE_IN      = 1'b0;
        MS_IN      = 1'b0;

        // Registers start unknown; a known one means the test proves nothing
        #1;
        if (u_bist.element !== 4'bxxxx || u_bist.count !== 4'bxxxx || u_bist.step !== 2'bxx ||
            u_bist.check_valid !== 1'bx || u_bist.fail !== 1'bx || BIST_PASS !== 1'bx)
            $fatal(1, "reset: engine registers are known before the first edge");
        repeat (2) @(negedge CLK);

        BIST_START = 1'b1;
        repeat (PULSE_EDGES) @(negedge CLK);
        BIST_START = 1'b0;
        counting   = 1'b1;

        repeat (TEST_EDGES) @(negedge CLK);

        // User cycles: a write, then reads of it in both modes
        WE_IN = 1'b1;
        @(negedge CLK);
        WE_IN = 1'b0;
        RA_IN = 4'd12;
        repeat (USER_EDGES / 2) @(negedge CLK);
        MS_IN = 1'b1;
        repeat (USER_EDGES / 2 - 1) @(negedge CLK);
        counting = 1'b0;

        if (BIST_DONE !== 1'b1 || BIST_PASS !== 1'b1)
            $display("reset: test ended with BIST_DONE %b, BIST_PASS %b", BIST_DONE, BIST_PASS);
        if (DOUT !== 16'h5AA5)
            $display("reset: user read returned %h", DOUT);
        $display("reset: %0d output bits over %0d edges", OUTPUT_BITS, edges);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
