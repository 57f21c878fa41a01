// Jurvo conversion control

`timescale 1ns/1ps

module jurvo_ctrl (
    input  logic       PD,
    input  logic       CLKI,
    input  logic       READY1,
    input  logic       Q1,
    input  logic       READY2,
    input  logic       Q2,
    output logic       SP,
    output logic       AMPREQ,
    output logic       GO1,
    output logic       GO2,
    output logic [4:0] UP1,
    output logic [4:0] DN1,
    output logic [4:0] UP2,
    output logic [4:0] DN2,
    output logic [9:0] DOUT,
    output logic       DVALID
);

    logic       pd_level;
    logic       pd_meta;
    logic       pd_sync;
    logic       reset;
    logic       sp_delayed;
    logic       armed1;
    logic       armed2;
    logic       clear1;
    logic       clear2;
    logic [4:0] decided1;
    logic [4:0] next1;
    logic [4:0] ready1_bit;
    logic       go1_stop;
    logic       go2_stop;
    logic       ready1_buffered;
    logic       ready2_buffered;
    logic [4:0] up2;
    logic [4:0] dn2;
    logic [4:0] decided2;
    logic [4:0] next2;
    logic [4:0] ready2_bit;
    logic       ready2_last;
    logic       last2;
    logic       done2;
    logic [4:0] d1_held;
    logic [9:0] code;
    logic [1:0] filled;

    // Correct the two stage codes
    function automatic logic [9:0] correct(input logic [4:0] d1, input logic [5:0] d2);
        logic [10:0] sum;
        logic [10:0] shifted;
        sum = {1'b0, d1, 5'b00000} + {5'b00000, d2};
        shifted = sum - 11'd16;
        if (sum < 11'd16)
            correct = 10'd0;
        else if (sum > 11'd1039)
            correct = 10'd1023;
        else
            correct = shifted[9:0];
    endfunction

    // Power-down as the registers see it
    // A PD that is already high at time 0 gives a simulator no edge, so every
    // register with an asynchronous reset would stay unknown. In simulation PD
    // therefore reaches the registers 1 ps after time 0. Synthesis takes PD.
`ifdef SYNTHESIS
    assign pd_level = PD;
`else
    logic started = 1'b0;

    initial #0.001 started = 1'b1;

    assign pd_level = PD & started;
`endif

    // Synchronise power-down release
    always_ff @(posedge CLKI or posedge pd_level)
        if (pd_level) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end

    assign reset = pd_level | pd_sync;

    // Sample phase and first sampling edge
    always_ff @(posedge CLKI or posedge reset)
        if (reset) begin
            SP     <= 1'b0;
            armed1 <= 1'b0;
        end else begin
            SP <= ~SP;
            if (SP)
                armed1 <= 1'b1;
        end

    // SP half a period late, and the first stage-2 sampling edge
    always_ff @(negedge CLKI or posedge reset)
        if (reset) begin
            sp_delayed <= 1'b0;
            armed2     <= 1'b0;
        end else begin
            sp_delayed <= SP;
            if (SP && armed1)
                armed2 <= 1'b1;
        end

    // Clear the searches between conversions
    // Stage 1 is held clear during tracking and stage 2 during the half period
    // before its sampling edge, which also restarts a search whose readies stopped.
    // The windows are decoded from SP and sp_delayed, never from CLKI, because
    // SP & CLKI pulses at every sampling edge and would clear a finished stage 2.
    assign clear1 = reset | ~armed1 | (SP & sp_delayed);
    assign clear2 = reset | ~armed2 | (SP & ~sp_delayed);

    // Buffer the ready inputs
    // Each ready pin drives one buffer (and the AMPREQ register), so the ready
    // cell sees a few fF in place of every clock pin of its search and their
    // wiring, about 21 fF, which slowed READY's rise at ss by about 0.6 ns a
    // decision.
    jurvo_clock_buffer ready1_buffer (.in(READY1), .out(ready1_buffered));
    jurvo_clock_buffer ready2_buffer (.in(READY2), .out(ready2_buffered));

    // Stage-1 search
    // Each decision register is clocked only at its own READY1 rise, through a
    // clock gate, so Q1 reaches its D pin without an enable multiplexer.
    assign decided1 = UP1 | DN1;
    assign next1    = ~decided1 & {1'b1, decided1[4:1]};

    for (genvar k = 0; k < 5; k++) begin : stage1_bit
        jurvo_clock_gate gate (.clock(ready1_buffered), .enable(next1[k]), .gated(ready1_bit[k]));

        always_ff @(posedge ready1_bit[k] or posedge clear1)
            if (clear1) begin
                UP1[k] <= 1'b0;
                DN1[k] <= 1'b0;
            end else begin
                UP1[k] <= Q1;
                DN1[k] <= ~Q1;
            end
    end

    // Request amplification at the last stage-1 decision
    // The register takes the READY1 pin itself, ahead of the ready buffer and
    // bit 0's clock gate, so AMPREQ rises one clock to Q after READY1. Bit 1
    // is decided one READY1 earlier and stays decided until the clear.
    always_ff @(posedge READY1 or posedge clear1)
        if (clear1)
            AMPREQ <= 1'b0;
        else
            AMPREQ <= decided1[1];

    // Start and stop the stage-1 search
    // GO1 is a register so that it rises one clock to Q after the CLKI rise
    // that starts the search, and AMPREQ stops it through the reset. A search
    // still running at the next CLKI rise is stopped there, which leaves the
    // code unchanged because d1_held takes UP1 at that same rise.
    assign go1_stop = reset | AMPREQ;

    always_ff @(posedge CLKI or posedge go1_stop)
        if (go1_stop)
            GO1 <= 1'b0;
        else
            GO1 <= SP;

    // Stage-2 search
    assign decided2 = up2 | dn2;
    assign next2    = ~decided2 & {1'b1, decided2[4:1]};

    for (genvar k = 0; k < 5; k++) begin : stage2_bit
        jurvo_clock_gate gate (.clock(ready2_buffered), .enable(next2[k]), .gated(ready2_bit[k]));

        always_ff @(posedge ready2_bit[k] or posedge clear2)
            if (clear2) begin
                up2[k] <= 1'b0;
                dn2[k] <= 1'b0;
            end else begin
                up2[k] <= Q2;
                dn2[k] <= ~Q2;
            end
    end

    // Sixth decision
    jurvo_clock_gate gate_last2 (.clock(ready2_buffered), .enable(decided2[0] & ~done2), .gated(ready2_last));

    always_ff @(posedge ready2_last or posedge clear2)
        if (clear2) begin
            last2 <= 1'b0;
            done2 <= 1'b0;
        end else begin
            last2 <= Q2;
            done2 <= 1'b1;
        end

    // Return cdac2 to VCM after the sixth decision
    assign UP2 = up2 & {5{~done2}};
    assign DN2 = dn2 & {5{~done2}};

    // Start and stop the stage-2 search
    // As GO1, from the CLKI fall that releases clear2. A search still running
    // at the next CLKI fall is stopped there, where code takes its result.
    assign go2_stop = reset | done2;

    always_ff @(negedge CLKI or posedge go2_stop)
        if (go2_stop)
            GO2 <= 1'b0;
        else
            GO2 <= SP & armed1;

    // Hold D1 while stage 2 converts
    // D1 is taken at the CLKI rise inside the conversion, well after the
    // search and before tracking clears it.
    always_ff @(posedge CLKI or posedge reset)
        if (reset)
            d1_held <= 5'b00000;
        else if (!SP)
            d1_held <= UP1;

    // Correct at the CLKI fall of the first period
    // Stage 2 of the previous sample has finished by then, and is not restarted
    // for another half period.
    always_ff @(negedge CLKI or posedge reset)
        if (reset)
            code <= 10'd0;
        else if (!SP)
            code <= correct(d1_held, {up2, last2});

    // Output register and strobe
    always_ff @(posedge CLKI or posedge reset)
        if (reset) begin
            DOUT   <= 10'd0;
            DVALID <= 1'b0;
            filled <= 2'b00;
        end else if (SP) begin
            DOUT   <= code;
            DVALID <= filled[1];
            filled <= {filled[0], 1'b1};
        end else begin
            DVALID <= 1'b0;
        end

endmodule


// Clock gate
// Synthesis takes the kit's integrated gate, whose latch holds the enable while
// the clock is high, so an enable that changes after a rise cannot clip the pulse.
module jurvo_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
    logic enable_held;

    always_latch
        if (!clock)
            enable_held = enable;

    assign gated = clock & enable_held;
`endif

endmodule


// Clock buffer
module jurvo_clock_buffer (
    input  logic in,
    output logic out
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_8 buffer (.A(in), .X(out));
`else
    assign out = in;
`endif

endmodule
