// Reset test: every output must be known once RST_N is low, whatever CLK and EN are doing.

`timescale 1ns/100ps

module agoram_sequencer_reset_tb;

    localparam realtime PERIOD = 20.0;
    localparam int CASES = 4;
    localparam int SAMPLES = 40;

    // Each case starts with its state and latch unknown. Cases 0 and 1 hold CLK low and high
    // through the reset, cases 2 and 3 keep it running, and EN is low in the even cases.
    logic clk[CASES];
    logic rst_n = 1'bx;
    logic en[CASES];
    logic ce_in[CASES];
    logic [3:0] outputs[CASES];

    for (genvar index = 0; index < CASES; index++) begin : dut
        agoram_sequencer sequencer (
            .clk(clk[index]), .rst_n(rst_n), .en(en[index]), .ce_in(ce_in[index]),
            .pd(outputs[index][3]), .sleep(outputs[index][2]), .ready(outputs[index][1]), .ce_out(outputs[index][0])
        );
    end

    int unknown[CASES][4];
    int samples = 0;

    // Icarus 13 reports every bit-select of an array element as unknown to $isunknown, so each bit
    // is compared with 0 and 1 instead.
    task automatic sample();
        logic value;
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                value = outputs[index][bit_index];
                if (value !== 1'b0 && value !== 1'b1)
                    unknown[index][bit_index] = 1;
            end
        samples++;
    endtask

    int total = 0;

    initial begin

        for (int index = 0; index < CASES; index++) begin
            clk[index] = index == 1;
            en[index] = index % 2;
            ce_in[index] = 1'b1;
        end

        // running clocks
        fork
            forever begin
                #(PERIOD / 2);
                clk[2] = !clk[2];
                clk[3] = !clk[3];
            end
        join_none

        // reset from an unknown level, then sampled every nanosecond while it is held and after it ends
        #(3.0);
        rst_n = 1'b0;
        #(0.5);
        repeat (SAMPLES) begin
            sample();
            #(1.0);
        end
        rst_n = 1'b1;
        clk[0] = 1'b1;
        clk[1] = 1'b0;
        repeat (SAMPLES) begin
            sample();
            #(1.0);
        end

        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < 4; bit_index++)
                total += unknown[index][bit_index];
        if (samples == 0)
            $fatal(1, "no samples taken");
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
