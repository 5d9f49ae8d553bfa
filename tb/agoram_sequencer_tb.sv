// Self-checking bench of the sequencer against a reference model of its state table

`timescale 1ns/100ps

module agoram_sequencer_tb;

    localparam realtime PERIOD = 20.0;
    localparam realtime LAUNCH = 0.5;
    localparam realtime SETTLE = 0.1;
    localparam int RANDOM_CYCLES = 1000;

    typedef enum int {OFF, ON, DRAIN, CLAMP} state_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic ce_in = 1'b0;
    logic pd, sleep, ready, ce_out;

    agoram_sequencer dut (.*);

    int failures = 0;
    int checks = 0;
    bit armed = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    state_t model = CLAMP;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            model <= CLAMP;
        else if (en)
            model <= ON;
        else
            case (model)
                ON:      model <= DRAIN;
                DRAIN:   model <= CLAMP;
                default: model <= OFF;
            endcase

    function automatic logic [3:0] expected();
        logic model_ready = (model == ON);
        return {model == OFF && !en, model == OFF || model == CLAMP, model_ready, ce_in && (en || model_ready)};
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns, model %s, en %b: %s", $realtime, model.name(), en, message);
    endtask

    task automatic check(input string where);
        logic [3:0] seen = {pd, sleep, ready, ce_out};
        checks++;
        if (seen !== expected())
            fail($sformatf("%s: pd sleep ready ce_out = %b, model says %b", where, seen, expected()));
    endtask

    // power order
    // SLEEP must clamp a full cycle before PD cuts the periphery, and PD must fall before SLEEP lets go.
    realtime sleep_rose = -1.0e9;

    always @(posedge sleep)
        if (armed)
            sleep_rose = $realtime;

    always @(posedge pd)
        if (armed) begin
            if (sleep !== 1'b1)
                fail("PD rose while SLEEP was low");
            else if ($realtime - sleep_rose < PERIOD)
                fail($sformatf("PD rose %0.1f ns after SLEEP", $realtime - sleep_rose));
        end

    always @(negedge sleep)
        if (armed && pd !== 1'b0)
            fail("SLEEP fell while PD was high");

    // coverage, a missed state counts as a failure
    bit pulsed_high[4];
    bit pulsed_low[4];
    bit reset_in[4];

    // Each task starts and ends SETTLE after a rising edge, once the model has taken that edge.

    // One cycle: the hub launches EN after the edge, CE takes both values, and the outputs are checked
    // while CLK is high and while it is low.
    task automatic step(input logic en_level, input logic ce_level);
        #(LAUNCH - SETTLE);
        en = en_level;
        ce_in = ce_level;
        #(PERIOD / 4 - LAUNCH);
        check("clk high");
        #(PERIOD / 4);
        ce_in = !ce_level;
        #(PERIOD / 4);
        check("clk low");
        @(posedge clk);
        #(SETTLE);
    endtask

    // RST_N falls at the given time after an edge and stays low across the next edge, as a hub
    // flip-flop would hold it. SLEEP must rise at once.
    task automatic reset_pulse(input realtime phase, input logic en_level);
        reset_in[int'(model)] = 1'b1;
        #(phase - SETTLE);
        en = en_level;
        rst_n = 1'b0;
        #(0.2);
        check("in reset");
        @(posedge clk);
        #(LAUNCH);
        check("reset held across an edge");
        rst_n = 1'b1;
        @(posedge clk);
        #(SETTLE);
    endtask

    // from ON, each edge with EN low goes one state further down
    task automatic reach(input state_t target);
        reset_pulse(LAUNCH, 1'b1);
        repeat (target == DRAIN ? 1 : target == CLAMP ? 2 : target == OFF ? 3 : 0)
            step(1'b0, 1'b1);
        if (model != target)
            fail($sformatf("could not reach %s", target.name()));
    endtask

    task automatic pulse(input logic level);
        if (level)
            pulsed_high[int'(model)] = 1'b1;
        else
            pulsed_low[int'(model)] = 1'b1;
        step(level, 1'b1);
        repeat (4)
            step(!level, 1'b0);
    endtask

    integer seed = 20261225;
    realtime phases[2] = '{LAUNCH, PERIOD * 0.75};

    initial begin
        state_t state;

        // start in reset
        #(1.0);
        rst_n = 1'b0;
        @(posedge clk);
        #(LAUNCH);
        rst_n = 1'b1;
        armed = 1'b1;
        @(posedge clk);
        #(SETTLE);

        // one-cycle EN pulses of both polarities in every state
        for (int index = 0; index < 4; index++) begin
            state = state_t'(index);
            reach(state);
            pulse(1'b1);
            reach(state);
            pulse(1'b0);
        end

        // reset in every state, with CLK high and low, then one edge with EN low must raise PD
        for (int index = 0; index < 4; index++) begin
            state = state_t'(index);
            foreach (phases[phase]) begin
                reach(state);
                reset_pulse(phases[phase], 1'b0);
                if (pd !== 1'b1)
                    fail("PD is not 1 after a reset and one edge with EN low");
                checks++;
            end
        end

        // random EN, CE and resets
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if ($unsigned($random(seed)) % 16 == 0)
                reset_pulse(LAUNCH + $unsigned($random(seed)) % 18, $random(seed));
            else
                step($unsigned($random(seed)) % 3 == 0, $random(seed));
        end

        for (int index = 0; index < 4; index++) begin
            state = state_t'(index);
            if (!pulsed_high[index] || !pulsed_low[index] || !reset_in[index])
                fail($sformatf("state %s missed a pulse or a reset", state.name()));
        end
        if (checks < 2 * RANDOM_CYCLES)
            fail($sformatf("only %0d checks ran", checks));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(100_000);
        $fatal(1, "the bench did not finish");
    end

endmodule
