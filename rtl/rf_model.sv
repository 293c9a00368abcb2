// ============================================================================
// rf_model.sv    Timed real-number model of the register file
// ============================================================================

`timescale 1ns/1fs

module rf_model #(
    // Defaults are the model bench's figures at tt (1.20 V, 25 C), with
    // the column and replica extracted and the other blocks schematic

    parameter real VDD          = 1.20,      // V

    // Registers and decode, ns
    parameter real T_RD_EN      = 0.299,     // CLK to RD_EN
    parameter real T_DECODE     = 0.235,     // RD_EN to RWL at the far cell
    parameter real T_REPLICA_WL = 0.350,     // RD_EN to the replica wordline

    // Read bitline, read stack and sense stage
    parameter real C_RBL        = 22.8e-15,  // F
    parameter real V_SW         = 0.747,     // V, switching trip of the sense stage
    parameter real I_STACK      = 46.9e-6,   // A, read stack with RBL and both gates at VDD
    parameter real T_INV        = 0.196,     // ns, sense stage beyond the discharge to V_SW

    // Replica bitline and detector
    parameter real C_REPLICA    = 88.8e-15,  // F, with the detector's and keepers' own charge
    parameter real V_DETECT     = 0.273,     // V, replica RBL where STROBE_DET crosses VDD/2
    parameter real I_NORMAL     = 96.8e-6,   // A, mean current of the normal-mode units
    parameter real I_MARGIN     = 186.3e-6,  // A, mean current of the margin-mode units

    // Strobe path and output, ns
    parameter real T_STROBE     = 0.130,     // STROBE_DET to STROBE
    parameter real T_DOUT_FALL  = 0.367,     // STROBE to DOUT falling
    parameter real T_DOUT_RISE  = 0.439,     // STROBE to DOUT rising

    // Read stack against the RD gate, I = I_STACK * ((Vg - V_T) / (VDD - V_T))^ALPHA,
    // fitted from 0.5 VDD to VDD, and the rise of an open gate when RDaux
    // turns on and couples it up from its drain
    parameter real V_T          = 0.554,     // V
    parameter real ALPHA        = 0.957,
    parameter real V_BOOST      = 0.142      // V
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

    // Replica wordline to STROBE_DET: C_REPLICA * (VDD - V_DETECT) / I_r
    function automatic real detect_ns(input logic margin);
        real current;
        current = margin ? I_MARGIN : I_NORMAL;
        return C_REPLICA * (VDD - V_DETECT) / current * 1.0e9;
    endfunction

    // Read window, far RWL to STROBE, with the replica wordline's own lag
    function automatic real window_ns(input logic margin);
        return T_REPLICA_WL - T_DECODE + detect_ns(margin) + T_STROBE;
    endfunction

    // The read stack as a resistance that discharges RBL from VDD to V_SW
    // with the stack's own current at the start
    function automatic real stack_ohm();
        return (VDD - V_SW) / (I_STACK * $ln(VDD / V_SW));
    endfunction

    // Smallest added resistance that fails read-0: RC decay to V_SW and the
    // sense stage take the whole window
    function automatic real fail_ohm(input logic margin);
        return (window_ns(margin) - T_INV) * 1.0e-9 / (C_RBL * $ln(VDD / V_SW)) - stack_ohm();
    endfunction

    // Lowest RD gate voltage, before the read couples it up, that still reads 0
    function automatic real gate_fail_v(input logic margin);
        real ratio;
        ratio = stack_ohm() / (fail_ohm(margin) + stack_ohm());
        return V_T + (VDD - V_T) * $pow(ratio, 1.0 / ALPHA) - V_BOOST;
    endfunction

    // RD gate voltage at time now_ns, relaxing towards QB with its own RC
    function automatic real gate_at(input int index, input real now_ns);
        real target;
        target = (memory[index / BITS][index % BITS] === 1'b0) ? VDD : 0.0;
        if (gate_tau_ns[index] <= 0.0)
            return target;
        return target + (gate_v[index] - target) * $exp(-(now_ns - gate_t[index]) / gate_tau_ns[index]);
    endfunction

    // Time from RWL to SO for a cell that stores 0; a negative result means never
    function automatic real sense_ns(input int index, input real rwl_ns);
        real gate, drive, resistance;
        gate = gate_at(index, rwl_ns);
        if (gate_tau_ns[index] > 0.0)
            gate = (gate + V_BOOST < VDD) ? gate + V_BOOST : VDD;
        if (gate <= V_T)
            return -1.0;
        drive = $pow((gate - V_T) / (VDD - V_T), ALPHA);
        resistance = stack_ohm() / drive + series_ohm[index];
        return resistance * C_RBL * $ln(VDD / V_SW) * 1.0e9 + T_INV;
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
