// ============================================================================
// model_gate_open.sv    Model's RD gate open on the defect bench's sequences
// ============================================================================

`timescale 1ns/1fs

module model_gate_open #(
    parameter real GATE_FF = 0.29    // fF behind the open, so tau in ns is Mohm times fF
);

    localparam real PERIOD = 10.0;
    localparam int  CELL   = 15 * 16 + 15;
    localparam int  VALUES = 13;

    // Open resistances of the defect bench, Mohm
    real resistance_mohm [0:VALUES-1] = '{1.0, 3.0, 10.0, 14.0, 17.0, 20.0, 24.0, 28.0,
                                           100.0, 200.0, 280.0, 400.0, 1000.0};

    logic        clk = 1'b0;
    logic [3:0]  ra = 4'd14, wa = 4'd15;
    logic [15:0] wd = 16'hffff;
    logic        we = 1'b0, ms = 1'b0;
    logic [15:0] dout;

    rf_model dut (.CLK(clk), .RA(ra), .WA(wa), .WD(wd), .WE(we), .MS(ms), .DOUT(dout));

    always #(PERIOD / 2) clk = ~clk;

    // Inputs change 1 ns after the falling edge, for the next rising edge
    task automatic next(input logic [3:0] read, input logic write, input logic [15:0] data);
        @(negedge clk);
        #1.0;
        ra = read;
        we = write;
        wd = data;
    endtask

    // One run: word 15 held at 1 with its gate discharged, three writes on
    // consecutive cycles, a read after idle cycles; returns 1 when bit 15
    // reads 0
    task automatic run(input real tau_ns, input logic history_ones, input int idle,
                       input logic margin, output logic passed);
        ms = margin;
        dut.gate_tau_ns[CELL] = 0.0;
        next(4'd14, 1'b1, 16'hffff);
        @(posedge clk);
        @(negedge clk);
        #0.5;
        dut.gate_tau_ns[CELL] = tau_ns;
        dut.gate_v[CELL] = 0.0;
        dut.gate_t[CELL] = $realtime;
        next(4'd14, 1'b1, history_ones ? 16'hffff : 16'h0000);
        next(4'd14, 1'b1, history_ones ? 16'hffff : 16'h0000);
        next(4'd14, 1'b1, 16'h0000);
        repeat (idle) next(4'd14, 1'b0, 16'h0000);
        next(4'd15, 1'b0, 16'h0000);
        @(posedge clk);
        #(PERIOD - 1.0);
        passed = (dout[15] === 1'b0);
        next(4'd14, 1'b0, 16'h0000);
    endtask

    initial begin
        logic passed;
        string sequence_name;
        $display("model gate open: tau = R x %.2f fF", GATE_FF);
        $display("sequence      gap    mode    first failing R (Mohm)");
        for (int history = 1; history >= 0; history--) begin
            for (int gap = 0; gap < 2; gap++) begin
                for (int mode = 0; mode < 2; mode++) begin
                    real first;
                    first = -1.0;
                    for (int value = 0; value < VALUES; value++) begin
                        run(resistance_mohm[value] * GATE_FF, history[0], gap ? 5 : 0,
                            mode[0], passed);
                        if (!passed && first < 0.0)
                            first = resistance_mohm[value];
                    end
                    sequence_name = history ? "W1-W1-W0-R0" : "W0-W0-W0-R0";
                    if (first < 0.0)
                        $display("%s   %-6s %-7s none up to %.0f", sequence_name, gap ? "long" : "short",
                                 mode ? "margin" : "normal", resistance_mohm[VALUES-1]);
                    else
                        $display("%s   %-6s %-7s %.0f", sequence_name, gap ? "long" : "short",
                                 mode ? "margin" : "normal", first);
                end
            end
        end
        $finish;
    end

endmodule
