// ============================================================================
// tb_rf_bist.sv    Self-checking testbench of rf_bist around rf_model
// ============================================================================

`timescale 1ns/1ps

module tb_rf_bist;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS  = 10.0;
    localparam real VDD_V      = 1.20;       // typical corner
    localparam real RWL_NS     = 0.5;        // rising edge to RWL, where a read sees the gate
    localparam int  OPERATIONS = 210;
    localparam int  TEST_EDGES = 212;        // first edge with BIST_START low to the pins' return
    localparam int  WEAK_WORD  = 7;
    localparam int  WEAK_CELL  = WEAK_WORD * 16 + 15;
    localparam int  STUCK_CELL = 12 * 16 + 4;

    localparam int  R1W0_UP    = 2;
    localparam int  W110_R0    = 6;
    localparam int  W000_R0    = 8;

    // A check named here may fail without counting, because the model or
    // the sequence cannot meet it; it is still run and printed.
    string listed_misses [$];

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
    // Expected sequence
    // ------------------------------------------------------------------------

    typedef struct packed {
        logic [3:0] element;
        logic       we;
        logic [3:0] wa;
        logic       wd;
        logic       read;
        logic [3:0] ra;
        logic       expect_one;
    } operation_t;

    // Operation k of the test, 0 to OPERATIONS - 1, as the macro samples it
    // at edge k + 2 after BIST_START falls
    function automatic operation_t operation(input int k);
        operation_t op;
        int element, word, step, index;
        op = '0;
        if (k < 96) begin
            element       = k / 16;
            word          = (element == 3 || element == 4) ? 15 - k % 16 : k % 16;
            op.we         = (element != 5);
            op.wa         = word;
            op.wd         = (element == 1 || element == 3);
            op.read       = (element != 0);
            op.ra         = word;
            op.expect_one = (element == 2 || element == 4);
        end else if (k >= 145 && k < 161) begin
            element = 7;
            op.we   = 1'b1;
            op.wa   = k - 145;
            op.wd   = 1'b1;
        end else begin
            element = (k < 145) ? W110_R0 : W000_R0;
            index   = (k < 145) ? k - 96 : k - 161;
            if (index == 48) begin
                op.read = 1'b1;
                op.ra   = 15;
            end else begin
                word    = index / 3;
                step    = index % 3;
                op.we   = 1'b1;
                op.wa   = word;
                op.wd   = (element == W110_R0) && (step < 2);
                op.read = (step == 0) && (word > 0);
                op.ra   = word - 1;
            end
        end
        op.element = element;
        return op;
    endfunction

    // ------------------------------------------------------------------------
    // Gate time constant of an RD gate open
    // ------------------------------------------------------------------------

    // Walks the weak cell through the sequence with the gate relaxing
    // towards QB, and keeps the lowest gate voltage above fail_v at a read-0
    // in each element. The gate starts discharged, the worst power-up state.
    real element_margin [0:8];

    function automatic void gate_margins(input real tau_ns, input real fail_v);
        real gate, since, edge_ns, now_ns, target;
        logic stored;
        operation_t op;
        gate   = 0.0;
        since  = 0.0;
        stored = 1'bx;
        for (int element = 0; element <= 8; element++)
            element_margin[element] = 1.0e9;
        for (int k = 0; k < OPERATIONS; k++) begin
            op      = operation(k);
            edge_ns = (k + 2) * PERIOD_NS;
            target  = (stored === 1'b0) ? VDD_V : 0.0;
            if (op.read && op.ra == WEAK_WORD && !op.expect_one) begin
                now_ns = edge_ns + RWL_NS;
                element_margin[op.element] = min_real(element_margin[op.element],
                    target + (gate - target) * $exp(-(now_ns - since) / tau_ns) - fail_v);
            end
            if (op.we && op.wa == WEAK_WORD) begin
                now_ns = edge_ns + PERIOD_NS / 2.0;
                gate   = target + (gate - target) * $exp(-(now_ns - since) / tau_ns);
                since  = now_ns;
                stored = op.wd;
            end
        end
    endfunction

    function automatic real min_real(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    // Time constant that every element before catcher passes and catcher
    // fails by the widest gate voltage, from a sweep of 1 ns to 1 us
    real chosen_margin;

    function automatic real pick_tau(input int catcher);
        real fail_v, tau, score, best_tau, best_score;
        fail_v     = u_model.gate_fail_v(1'b1);
        best_tau   = 1.0;
        best_score = -1.0e9;
        for (int index = 0; index <= 350; index++) begin
            tau = 1.0 * $pow(10.0, index / 116.67);
            gate_margins(tau, fail_v);
            score = -element_margin[catcher];
            for (int element = 0; element < catcher; element++)
                score = min_real(score, element_margin[element]);
            if (score > best_score) begin
                best_score = score;
                best_tau   = tau;
            end
        end
        chosen_margin = best_score;
        return best_tau;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int listed   = 0;

    function automatic bit is_listed(input string name);
        foreach (listed_misses[index])
            if (listed_misses[index] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic check(input string name, input bit ok);
        if (ok) begin
            $display("bist: pass: %s", name);
        end else if (is_listed(name)) begin
            $display("bist: listed miss: %s", name);
            listed++;
        end else begin
            $display("bist: FAIL: %s", name);
            failures++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Edge monitor
    // ------------------------------------------------------------------------

    // edge_count is 1 at the first edge that samples BIST_START low. The
    // monitor compares the pins with the expected sequence as the macro
    // samples them, and records the element of the first miscompare.
    bit watching = 1'b0;
    int edge_count;
    int sequence_errors;
    int pulse_errors;
    int pass_errors;
    int done_edge;
    int first_element;
    int pulse_edges;

    always @(posedge CLK) begin : monitor
        operation_t op;
        if (BIST_START === 1'b1) begin
            pulse_edges++;
            if (pulse_edges > 1 && !(WE === 1'b0 && MS === 1'b1))
                pulse_errors++;
        end else if (watching) begin
            edge_count++;

            if (edge_count >= 2 && edge_count < 2 + OPERATIONS) begin
                op = operation(edge_count - 2);
                if (WE !== op.we || MS !== 1'b1)
                    sequence_errors++;
                else if (op.we && (WA !== op.wa || WD !== {16{op.wd}}))
                    sequence_errors++;
                if (op.read && RA !== op.ra)
                    sequence_errors++;
            end else if (edge_count == 1 || edge_count == TEST_EDGES) begin
                if (WE !== 1'b0 || MS !== 1'b1)
                    sequence_errors++;
            end

            if (u_bist.mismatch !== 1'b0 && first_element < 0)
                first_element = u_bist.check_element;

            if (edge_count < TEST_EDGES && BIST_PASS !== 1'b0)
                pass_errors++;
        end
    end

    always @(negedge CLK)
        if (watching && done_edge < 0 && BIST_DONE === 1'b1)
            done_edge = edge_count;

    // ------------------------------------------------------------------------
    // User side
    // ------------------------------------------------------------------------

    task automatic user_idle();
        RA_IN = 4'd0;
        WA_IN = 4'd0;
        WD_IN = 16'd0;
        WE_IN = 1'b0;
        MS_IN = 1'b0;
    endtask

    task automatic user_write(input logic [3:0] word, input logic [15:0] data);
        @(negedge CLK);
        WE_IN = 1'b1;
        WA_IN = word;
        WD_IN = data;
        @(negedge CLK);
        WE_IN = 1'b0;
    endtask

    // Reads at the next edge and returns DOUT as it stands at the edge after
    task automatic user_read(input logic [3:0] word, input logic margin, output logic [15:0] data);
        @(negedge CLK);
        RA_IN = word;
        MS_IN = margin;
        @(posedge CLK);
        @(posedge CLK);
        data = DOUT;
        MS_IN = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // One self-test
    // ------------------------------------------------------------------------

    task automatic run_test();
        @(negedge CLK);
        pulse_edges     = 0;
        pulse_errors    = 0;
        BIST_START      = 1'b1;
        repeat (3) @(negedge CLK);
        edge_count      = 0;
        sequence_errors = 0;
        pass_errors     = 0;
        done_edge       = -1;
        first_element   = -1;
        watching        = 1'b1;
        BIST_START      = 1'b0;
        while (edge_count < TEST_EDGES + 40 && !(done_edge >= 0 && edge_count >= done_edge + 2))
            @(negedge CLK);
        watching = 1'b0;
        $display("bist: done at edge %0d, BIST_PASS %b, first miscompare in element %0d",
                 done_edge, BIST_PASS, first_element);
    endtask

    task automatic clear_defects();
        for (int index = 0; index < 256; index++) begin
            u_model.series_ohm[index]  = 0.0;
            u_model.gate_tau_ns[index] = 0.0;
            u_model.stuck_en[index]    = 1'b0;
            u_model.stuck_val[index]   = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [15:0] data;
    real         normal_ohm, margin_ohm, weak_ohm, tau_ns;
    bit          returned;

    initial begin
        BIST_START = 1'b0;
        user_idle();

        margin_ohm = u_model.fail_ohm(1'b1);
        normal_ohm = u_model.fail_ohm(1'b0);
        if (!(margin_ohm > 0.0 && normal_ohm > margin_ohm))
            $fatal(1, "bist: the model's failing resistances %g and %g leave no weak port",
                   margin_ohm, normal_ohm);
        $display("bist: model fail_ohm margin %0.0f ohm, normal %0.0f ohm, gate_fail_v margin %0.3f V",
                 margin_ohm, normal_ohm, u_model.gate_fail_v(1'b1));

        // Healthy macro
        $display("bist: case healthy");
        clear_defects();
        run_test();
        check("healthy: engine holds the pins during BIST_START", pulse_errors == 0);
        check("healthy: pins follow the March sequence", sequence_errors == 0);
        check("healthy: pins return at the fixed edge", done_edge == TEST_EDGES);
        check("healthy: BIST_PASS low during the test", pass_errors == 0);
        check("healthy: test passes", BIST_PASS === 1'b1 && first_element < 0);

        @(negedge CLK);
        RA_IN = 4'hA; WA_IN = 4'h5; WD_IN = 16'h3C96; WE_IN = 1'b0; MS_IN = 1'b0;
        #1 returned = (RA === RA_IN && WA === WA_IN && WD === WD_IN && WE === WE_IN && MS === MS_IN);
        @(negedge CLK);
        RA_IN = 4'h5; WA_IN = 4'hA; WD_IN = 16'hC369; WE_IN = 1'b1; MS_IN = 1'b1;
        #1 returned &= (RA === RA_IN && WA === WA_IN && WD === WD_IN && WE === WE_IN && MS === MS_IN);
        WE_IN = 1'b0;
        user_idle();
        check("healthy: pins returned to the user", returned);

        user_write(4'd9, 16'hA5C3);
        user_read(4'd9, 1'b0, data);
        check("healthy: user write and read after the test", data === 16'hA5C3);
        check("healthy: BIST_PASS holds through user cycles", BIST_DONE === 1'b1 && BIST_PASS === 1'b1);
        user_idle();

        // Read port between the two failing resistances
        $display("bist: case series resistance");
        clear_defects();
        weak_ohm = $sqrt(margin_ohm * normal_ohm);
        u_model.series_ohm[WEAK_CELL] = weak_ohm;
        $display("bist: %0.0f ohm in the read stack of word %0d, bit 15", weak_ohm, WEAK_WORD);
        run_test();
        check("series resistance: self-test fails", done_edge == TEST_EDGES && BIST_PASS === 1'b0);
        user_read(WEAK_WORD, 1'b0, data);
        check("series resistance: normal-mode user read returns the word", data === 16'h0000);
        user_read(WEAK_WORD, 1'b1, data);
        check("series resistance: margin-mode user read fails bit 15", data === 16'h8000);
        user_idle();

        // Read ports either side of the two failing resistances
        $display("bist: case series resistance under the margin-mode failure");
        clear_defects();
        u_model.series_ohm[WEAK_CELL] = 0.9 * margin_ohm;
        run_test();
        check("series resistance under the margin-mode failure: self-test passes",
              done_edge == TEST_EDGES && BIST_PASS === 1'b1);

        $display("bist: case series resistance over the normal-mode failure");
        clear_defects();
        u_model.series_ohm[WEAK_CELL] = 1.1 * normal_ohm;
        user_write(WEAK_WORD, 16'h0000);
        user_read(WEAK_WORD, 1'b0, data);
        check("series resistance over the normal-mode failure: normal-mode user read fails bit 15",
              data === 16'h8000);
        user_idle();

        // Gate open that only the last element catches
        $display("bist: case gate open after a long 1");
        clear_defects();
        tau_ns = pick_tau(W000_R0);
        $display("bist: RD gate time constant %0.1f ns on word %0d, bit 15, gate margin %0.3f V",
                 tau_ns, WEAK_WORD, chosen_margin);
        u_model.gate_tau_ns[WEAK_CELL] = tau_ns;
        run_test();
        check("gate open, long 1: earlier elements pass and W0-W0-W0-R0 fails",
              BIST_PASS === 1'b0 && first_element == W000_R0);

        // Gate open of design review finding 7
        $display("bist: case gate open after a short 1");
        clear_defects();
        tau_ns = pick_tau(W110_R0);
        $display("bist: RD gate time constant %0.1f ns on word %0d, bit 15, gate margin %0.3f V",
                 tau_ns, WEAK_WORD, chosen_margin);
        u_model.gate_tau_ns[WEAK_CELL] = tau_ns;
        run_test();
        check("gate open, short 1: March C- passes and W1-W1-W0-R0 fails",
              BIST_PASS === 1'b0 && first_element == W110_R0);

        // Stuck cell
        $display("bist: case stuck-at-0 cell");
        clear_defects();
        u_model.stuck_en[STUCK_CELL]  = 1'b1;
        u_model.stuck_val[STUCK_CELL] = 1'b0;
        run_test();
        check("stuck-at-0: self-test fails", done_edge == TEST_EDGES && BIST_PASS === 1'b0);
        check("stuck-at-0: first miscompare at the first read-1", first_element == R1W0_UP);

        $display("bist: listed misses = %0d", listed);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
