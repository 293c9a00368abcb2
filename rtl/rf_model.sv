// ============================================================================
// rf_model.sv    Timed real-number model of the register file
// ============================================================================

`timescale 1ns/1fs

module rf_model #(
    // Defaults are the model bench's figures at tt (1.20 V, 25 C), with
    // the column and replica extracted and the other blocks schematic

    parameter real VDD          = 1.20,      // V

    // Registers and decode, ns
    parameter real T_RD_EN      = 0.273,     // CLK to RD_EN
    parameter real T_DECODE     = 0.215,     // RD_EN to RWL at the far cell
    parameter real T_REPLICA_WL = 0.251,     // RD_EN to the replica wordline

    // Read stack and sense stage
    parameter real V_SW         = 0.736,     // V, switching trip of the sense stage
    parameter real I_STACK      = 61.0e-6,   // A, read stack with RBL and both gates at VDD

    // Slow read-0, taken from the column's reads behind a series resistance.
    // C_TRIP is the bitline's charge above the trip, where its junctions are
    // at high reverse bias. R_ON is the stack in its linear region, with
    // RDaux still turning on while RWL completes its rise. SO holds the
    // keeper on until the trip, and the sense stage and its latch then need
    // T_CAPTURE plus a delay that falls with the bitline's slope.
    parameter real C_TRIP       = 14.8e-15,  // F, read bitline between VDD and V_SW
    parameter real R_ON         = 15.7e3,    // ohm, read stack below its knee
    parameter real G_KEEP       = 5.3e-6,    // S, keeper current at V_SW over VDD - V_SW
    parameter real T_CAPTURE    = 0.035,     // ns, capture after the trip, fixed part
    parameter real S_CAPTURE    = 0.244,     // V ns, capture delay squared times the bitline's slope

    // Replica bitline and detector
    parameter real C_REPLICA    = 53.8e-15,  // F, with the detector's and keepers' own charge
    parameter real V_DETECT     = 0.498,     // V, replica RBL where the detector's first inverter crosses VDD/2
    parameter real I_NORMAL     = 55.2e-6,   // A, mean current of the normal-mode units
    parameter real I_MARGIN     = 104.5e-6,  // A, margin-mode units, taken over the margin window less the normal lag and strobe

    // Strobe path and output, ns
    parameter real T_STROBE     = 0.178,     // detector to STROBE, through the strobe state and its driver
    parameter real T_DOUT_FALL  = 0.182,     // STROBE to DOUT falling
    parameter real T_DOUT_RISE  = 0.236,     // STROBE to DOUT rising

    // Read stack against the RD gate, I = I_STACK * ((Vg - V_T) / (VDD - V_T))^ALPHA,
    // fitted from 0.5 VDD to VDD, and the rise of an open gate when RDaux
    // turns on and couples it up from its drain
    parameter real V_T          = 0.553,     // V
    parameter real ALPHA        = 0.984,
    parameter real V_BOOST      = 0.140      // V
) (
    input  logic        CLK,
    input  logic [3:0]  RA,
    input  logic [3:0]  WA,
    input  logic [15:0] WD,
    input  logic        WE,
    input  logic        MS,
    output logic [15:0] DOUT
);

    localparam int WORDS = 16;
    localparam int BITS  = 16;
    localparam int CELLS = WORDS * BITS;

    // ------------------------------------------------------------------------
    // Defects, set by a testbench, index word * 16 + bit
    // ------------------------------------------------------------------------

    real  series_ohm  [0:CELLS-1];   // added in the read stack
    real  gate_tau_ns [0:CELLS-1];   // RD gate open, RC of the gate behind it; 0 is healthy
    logic stuck_en    [0:CELLS-1];
    logic stuck_val   [0:CELLS-1];

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [BITS-1:0] memory [0:WORDS-1];
    real  gate_v      [0:CELLS-1];   // RD gate voltage at gate_t
    real  gate_t      [0:CELLS-1];   // ns
    logic [3:0]      waq;
    logic [BITS-1:0] wdq;
    logic            weq;

    initial begin
        for (int index = 0; index < CELLS; index++) begin
            series_ohm[index]  = 0.0;
            gate_tau_ns[index] = 0.0;
            stuck_en[index]    = 1'b0;
            stuck_val[index]   = 1'b0;
            gate_v[index]      = 0.0;
            gate_t[index]      = 0.0;
        end
        for (int word = 0; word < WORDS; word++)
            memory[word] = 'x;
        DOUT = 'x;
    end

    // ------------------------------------------------------------------------
    // Equations of the read
    // ------------------------------------------------------------------------

    // Replica wordline to the detector's trip: C_REPLICA * (VDD - V_DETECT) / I_r
    function automatic real detect_ns(input logic margin);
        real current;
        current = margin ? I_MARGIN : I_NORMAL;
        return C_REPLICA * (VDD - V_DETECT) / current * 1.0e9;
    endfunction

    // Read window, far RWL to STROBE, with the replica wordline's own lag
    function automatic real window_ns(input logic margin);
        return T_REPLICA_WL - T_DECODE + detect_ns(margin) + T_STROBE;
    endfunction

    // Stack drive with the RD gate at gate, 1 at VDD and 0 at V_T and below
    function automatic real drive_at(input real gate);
        if (gate <= V_T)
            return 0.0;
        return $pow((gate - V_T) / (VDD - V_T), ALPHA);
    endfunction

    // Bitline current at the trip less the keeper's, A; the bitline never
    // reaches V_SW unless it is positive. The stack carries at most its
    // saturated current and, below its knee, conducts as R_ON / drive in
    // series with the added resistance.
    function automatic real trip_current(input real drive, input real series);
        real linear;
        linear = series + R_ON / drive;
        return ((I_STACK * drive < V_SW / linear) ? I_STACK * drive : V_SW / linear)
               - G_KEEP * (VDD - V_SW);
    endfunction

    // Time from RWL to the bitline at V_SW, ns. Above the knee the
    // saturated stack discharges C_TRIP against the keeper; below it the
    // bitline decays as an RC towards the level where the keeper balances
    // the port.
    function automatic real trip_ns(input real drive, input real series);
        real current, linear, knee, level, tau, balance, start, time_s;
        current = I_STACK * drive;
        linear  = series + R_ON / drive;
        knee    = current * linear;
        time_s  = 0.0;
        if (knee < VDD) begin
            level = (knee > V_SW) ? knee : V_SW;
            if (G_KEEP > 0.0)
                time_s = C_TRIP / G_KEEP * $ln(current / (current - G_KEEP * (VDD - level)));
            else
                time_s = C_TRIP * (VDD - level) / current;
        end
        if (knee > V_SW) begin
            tau     = C_TRIP / (G_KEEP + 1.0 / linear);
            balance = G_KEEP * VDD * tau / C_TRIP;
            start   = (knee < VDD) ? knee : VDD;
            time_s  = time_s + tau * $ln((start - balance) / (V_SW - balance));
        end
        return time_s * 1.0e9;
    endfunction

    // Earliest strobe after RWL that reads 0, ns; negative means never.
    // The sense stage and its latch need T_CAPTURE plus a delay that grows
    // as the square root of the bitline's fall time through the trip, since
    // the sense PMOS's overdrive grows in proportion to time once the
    // bitline has passed V_SW.
    function automatic real capture_ns(input real drive, input real series);
        real current, slope;
        if (drive <= 0.0)
            return -1.0;
        current = trip_current(drive, series);
        if (current <= 0.0)
            return -1.0;
        slope = current / C_TRIP * 1.0e-9;
        return trip_ns(drive, series) + T_CAPTURE + $sqrt(S_CAPTURE / slope);
    endfunction

    // A read-0 of the given drive and added resistance in one mode
    function automatic logic reads_zero(input real drive, input real series, input logic margin);
        real capture;
        capture = capture_ns(drive, series);
        return capture >= 0.0 && capture <= window_ns(margin);
    endfunction

    // Smallest added resistance that fails read-0, by bisection on a log
    // scale from 1 ohm to 1 Gohm; 0 when a healthy port fails
    function automatic real fail_ohm(input logic margin);
        real lower, upper, middle;
        lower = 1.0;
        upper = 1.0e9;
        if (!reads_zero(1.0, lower, margin))
            return 0.0;
        for (int step = 0; step < 60; step++) begin
            middle = $sqrt(lower * upper);
            if (reads_zero(1.0, middle, margin))
                lower = middle;
            else
                upper = middle;
        end
        return upper;
    endfunction

    // Lowest RD gate voltage, before the read couples it up, that still reads 0
    function automatic real gate_fail_v(input logic margin);
        real lower, upper, middle, gate;
        lower = V_T - V_BOOST;
        upper = VDD;
        for (int step = 0; step < 60; step++) begin
            middle = (lower + upper) / 2.0;
            gate   = (middle + V_BOOST < VDD) ? middle + V_BOOST : VDD;
            if (reads_zero(drive_at(gate), 0.0, margin))
                upper = middle;
            else
                lower = middle;
        end
        return upper;
    endfunction

    // RD gate voltage at time now_ns, relaxing towards QB with its own RC
    function automatic real gate_at(input int index, input real now_ns);
        real target;
        target = (memory[index / BITS][index % BITS] === 1'b0) ? VDD : 0.0;
        if (gate_tau_ns[index] <= 0.0)
            return target;
        return target + (gate_v[index] - target) * $exp(-(now_ns - gate_t[index]) / gate_tau_ns[index]);
    endfunction

    // Earliest strobe after RWL that reads a cell storing 0 as 0, ns
    function automatic real sense_ns(input int index, input real rwl_ns);
        real gate;
        gate = gate_at(index, rwl_ns);
        if (gate_tau_ns[index] > 0.0)
            gate = (gate + V_BOOST < VDD) ? gate + V_BOOST : VDD;
        return capture_ns(drive_at(gate), series_ohm[index]);
    endfunction

    // ------------------------------------------------------------------------
    // Read, in the high phase
    // ------------------------------------------------------------------------

    always @(posedge CLK) begin : read
        real start, rwl, strobe, sense;
        logic stored, value;
        int index;

        waq <= WA;
        wdq <= WD;
        weq <= WE;

        start  = $realtime;
        rwl    = start + T_RD_EN + T_DECODE;
        strobe = rwl + window_ns(MS);

        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            index  = RA * BITS + bit_index;
            stored = stuck_en[index] ? stuck_val[index] : memory[RA][bit_index];
            if (stored === 1'b0 && !stuck_en[index]) begin
                sense = sense_ns(index, rwl);
                value = (sense >= 0.0 && rwl + sense <= strobe) ? 1'b0 : 1'b1;
            end else begin
                value = stored;
            end
            if (value === 1'b1)
                DOUT[bit_index] <= #(strobe - start + T_DOUT_RISE) value;
            else
                DOUT[bit_index] <= #(strobe - start + T_DOUT_FALL) value;
        end
    end

    // ------------------------------------------------------------------------
    // Write, in the low phase
    // ------------------------------------------------------------------------

    always @(negedge CLK) begin : write
        int index;
        if (weq === 1'b1) begin
            for (int bit_index = 0; bit_index < BITS; bit_index++) begin
                index = waq * BITS + bit_index;
                gate_v[index] = gate_at(index, $realtime);
                gate_t[index] = $realtime;
            end
            memory[waq] = wdq;
        end else if (weq !== 1'b0) begin
            for (int word = 0; word < WORDS; word++)
                memory[word] = 'x;
        end
    end

endmodule
