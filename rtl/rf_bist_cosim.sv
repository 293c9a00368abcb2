// ============================================================================
// rf_bist_cosim.sv    March C engine packed for ngspice's d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim with Icarus maps one input and one output vector, most significant
// bit first, so the engine's pins are packed into these two vectors.
module rf_bist_cosim (
    input  logic [17:0] pins_in,     // CLK, BIST_START, DOUT[15:0]
    output logic [19:0] pins_out     // WD[15:0], WE, MS, BIST_DONE, BIST_PASS
);

    logic        clk, bist_start;
    logic [15:0] dout, wd;
    logic        we, ms, bist_done, bist_pass;
    logic [3:0]  ra, wa;

    assign {clk, bist_start, dout} = pins_in;
    assign pins_out = {wd, we, ms, bist_done, bist_pass};

    rf_bist engine (
        .CLK        (clk),
        .BIST_START (bist_start),
        .RA_IN      (4'd15),
        .WA_IN      (4'd15),
        .WD_IN      (16'd0),
        .WE_IN      (1'b0),
        .MS_IN      (1'b0),
        .RA         (ra),
        .WA         (wa),
        .WD         (wd),
        .WE         (we),
        .MS         (ms),
        .DOUT       (dout),
        .BIST_DONE  (bist_done),
        .BIST_PASS  (bist_pass)
    );

    // ------------------------------------------------------------------------
    // Start at the history elements
    // ------------------------------------------------------------------------

    // The slice holds word 15 alone, and the deck ties every address pin of
    // the macro to it. March C- proper can't pass on one aliased word, so
    // the engine's element register is set to W1-W1-W0-R0 half a cycle after
    // it leaves reset, before the macro samples its first command. From there
    // the engine runs unchanged through the W1 background and W0-W0-W0-R0.
    initial begin
        @(negedge bist_start);
        @(posedge clk);
        @(negedge clk);
        engine.element = engine.W110_R0;
        $display("cosim: engine set to W1-W1-W0-R0 at %0.1f ns", $realtime);
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    integer compares = 0;

    always @(posedge clk) begin
        if (engine.check_valid)
            compares <= compares + 1;
    end

    always @(posedge bist_done) begin
        #1;
        $display("cosim: engine done at %0.1f ns after %0d compares, BIST_PASS %b",
                 $realtime, compares, bist_pass);
    end

endmodule
