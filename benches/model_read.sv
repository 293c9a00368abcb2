// ============================================================================
// model_read.sv    One read each way on the model's critical bit
// ============================================================================

`timescale 1ns/1fs

module model_read #(
    parameter real VDD         = 1.20,
    parameter real T_RD_EN     = 0.273,
    parameter real T_DECODE    = 0.215,
    parameter real T_REPLICA_WL = 0.251,
    parameter real V_SW        = 0.736,
    parameter real I_STACK     = 61.0e-6,
    parameter real C_TRIP      = 14.9e-15,
    parameter real R_ON        = 15.6e3,
    parameter real G_KEEP      = 5.3e-6,
    parameter real T_CAPTURE   = 0.018,
    parameter real S_CAPTURE   = 0.260,
    parameter real C_REPLICA   = 53.6e-15,
    parameter real V_DETECT    = 0.498,
    parameter real I_NORMAL    = 55.1e-6,
    parameter real I_MARGIN    = 104.2e-6,
    parameter real T_STROBE    = 0.180,
    parameter real T_DOUT_FALL = 0.182,
    parameter real T_DOUT_RISE = 0.236,
    parameter real V_T         = 0.553,
    parameter real ALPHA       = 0.984,
    parameter real V_BOOST     = 0.140
);

    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic [3:0]  ra = 4'd14, wa = 4'd0;
    logic [15:0] wd = 16'h0000;
    logic        we = 1'b0, ms = 1'b0;
    logic [15:0] dout;
    real         edge_time, read0_ns, read1_ns;

    rf_model #(
        .VDD(VDD), .T_RD_EN(T_RD_EN), .T_DECODE(T_DECODE), .T_REPLICA_WL(T_REPLICA_WL),
        .V_SW(V_SW), .I_STACK(I_STACK), .C_TRIP(C_TRIP), .R_ON(R_ON), .G_KEEP(G_KEEP),
        .T_CAPTURE(T_CAPTURE), .S_CAPTURE(S_CAPTURE), .C_REPLICA(C_REPLICA),
        .V_DETECT(V_DETECT), .I_NORMAL(I_NORMAL), .I_MARGIN(I_MARGIN),
        .T_STROBE(T_STROBE), .T_DOUT_FALL(T_DOUT_FALL), .T_DOUT_RISE(T_DOUT_RISE),
        .V_T(V_T), .ALPHA(ALPHA), .V_BOOST(V_BOOST)
    ) dut (
        .CLK(clk), .RA(ra), .WA(wa), .WD(wd), .WE(we), .MS(ms), .DOUT(dout)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Inputs change 1 ns after the falling edge
    task automatic cycle(input logic [3:0] read, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        @(negedge clk);
        #1.0;
        ra = read;
        we = write;
        wa = address;
        wd = data;
    endtask

    // Time from the next rising edge to the first change of DOUT[15] to value
    task automatic timed_read(input logic value, output real delay);
        @(posedge clk);
        edge_time = $realtime;
        fork : wait_change
            begin
                wait (dout[15] === value);
                delay = $realtime - edge_time;
            end
            begin
                #(PERIOD);
                delay = -1.0;
            end
        join_any
        disable wait_change;
    endtask

    initial begin
        // Word 14 holds ones and word 15 zeros
        cycle(4'd14, 1'b1, 4'd14, 16'hffff);
        cycle(4'd14, 1'b1, 4'd15, 16'h0000);
        cycle(4'd14, 1'b0, 4'd0, 16'h0000);
        @(posedge clk);
        cycle(4'd15, 1'b0, 4'd0, 16'h0000);
        if (dout[15] !== 1'b1) begin
            $fatal(1, "model_read: word 14 did not read 1");
        end

        // Read 0 after read 1, then read 1 after read 0
        timed_read(1'b0, read0_ns);
        cycle(4'd14, 1'b0, 4'd0, 16'h0000);
        timed_read(1'b1, read1_ns);
        if (read0_ns < 0.0 || read1_ns < 0.0) begin
            $fatal(1, "model_read: DOUT did not change within a cycle");
        end

        $display("access_read0_ns = %.6f", read0_ns);
        $display("access_read1_ns = %.6f", read1_ns);
        $display("fail_normal_ohm = %.6g", dut.fail_ohm(1'b0));
        $display("fail_margin_ohm = %.6g", dut.fail_ohm(1'b1));
        $finish;
    end

endmodule
