// Power sequencer for the AGORAM macro. It steps through OFF, ON, DRAIN and CLAMP so that SLEEP
// clamps the wordlines before PD cuts the periphery and releases them only once the periphery is
// back. EN drives PD without waiting for a clock, and any state moves to ON at the next edge while
// EN is high. We gate our own clock so that no flip-flop toggles in OFF while EN stays low.

`timescale 1ns/100ps

module agoram_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic ce_in,
    output logic pd,
    output logic sleep,
    output logic ready,
    output logic ce_out
);

    // Bit 0 is "awake", so SLEEP is a plain register bit and no state change can glitch it.
    // Every transition flips one bit except CLAMP to ON, which needs EN high and so keeps PD low.
    localparam logic [1:0] OFF   = 2'b00;
    localparam logic [1:0] ON    = 2'b01;
    localparam logic [1:0] DRAIN = 2'b11;
    localparam logic [1:0] CLAMP = 2'b10;

    (* fsm_encoding = "none" *) logic [1:0] state;
    logic [1:0] next_state;

    // next state
    always_comb begin
        if (en)
            next_state = ON;
        else
            case (state)
                ON:      next_state = DRAIN;
                DRAIN:   next_state = CLAMP;
                default: next_state = OFF;
            endcase
    end

    // clock gate
    // The latch holds the clock off and is cleared by reset, so the first edge after reset always
    // reaches the flip-flops even if the gate was shut in OFF.
    logic clock_hold;
    logic gated_clk;

    always_latch begin
        if (!rst_n)
            clock_hold <= 1'b0;
        else if (!clk)
            clock_hold <= (state == OFF) && !en;
    end

    assign gated_clk = clk && !clock_hold;

    // state register
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            state <= CLAMP;
        else
            state <= next_state;
    end

    // outputs
    assign sleep  = !state[0];
    assign ready  = (state == ON);
    assign pd     = (state == OFF) && !en;
    assign ce_out = ce_in && (en || ready);

endmodule
