`timescale 1ns / 1ps

module sequencer_reset;

    localparam int TRIALS = 600;
    localparam int PERIOD = 100;

    logic clk = 1'b0;
    logic rst_n;
    logic disc_random = 1'b0, long_random = 1'b0, ack_random = 1'b0;
    logic disc_fixed = 1'b0, long_fixed = 1'b0, ack_fixed = 1'b0;
    logic fixed = 1'b0;
    wire  disc = fixed ? disc_fixed : disc_random;
    wire  long_pulse = fixed ? long_fixed : long_random;
    wire  ack = fixed ? ack_fixed : ack_random;
    wire  ready, pileup, bleed_en, hold_reset;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .disc(disc),
        .long_pulse(long_pulse),
        .ack(ack),
        .ready(ready),
        .pileup(pileup),
        .bleed_en(bleed_en),
        .hold_reset(hold_reset)
    );

    integer seed = 20211;

    function automatic int below(int limit);
        below = $unsigned($random(seed)) % limit;
    endfunction

    always #(PERIOD / 2) clk = ~clk;

    // unknown outputs, from the first release on
    wire [3:0] outputs = {ready, pileup, bleed_en, hold_reset};
    logic      released = 1'b0;
    logic [3:0] unknown_seen = '0;
    int        unknown_events = 0;

    task automatic check_known;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown_seen[bit_index] = 1'b1;
                unknown_events++;
            end
        end
    endtask

    always @(outputs) if (released) check_known();

    // reset values: ready, pileup and bleed_en low, hold_reset high, 3 ns after rst_n falls and on every clock edge while it is low
    int reset_value_errors = 0;
    int reset_checks = 0;

    task automatic check_reset_values;
        reset_checks++;
        if (outputs !== 4'b0001) begin
            reset_value_errors++;
            $display("reset values wrong at %0t ns: ready %b pileup %b bleed_en %b hold_reset %b", $time, ready, pileup, bleed_en, hold_reset);
        end
    endtask

    always @(negedge rst_n) begin
        #3;
        if (!rst_n) check_reset_values();
    end

    always @(clk) if (!rst_n && $time > 3) begin
        #3;
        if (!rst_n) check_reset_values();
    end

    // hits of 1 to 60 cycles above threshold, and a four-phase microcontroller with random timing
    always begin
        #(below(40 * PERIOD) + 1);
        disc_random = 1'b1;
        #(below(60 * PERIOD) + 1);
        disc_random = 1'b0;
    end

    // the pulse timer, rising within a long disc pulse
    always begin
        wait (disc_random === 1'b1);
        #(below(60 * PERIOD) + 1);
        long_random = disc_random;
        wait (disc_random !== 1'b1);
        long_random = 1'b0;
    end

    always begin
        if (below(8) == 0) begin
            #(below(20 * PERIOD) + 1);
            ack_random = 1'b1;
            #(below(5 * PERIOD) + 1);
            ack_random = 1'b0;
        end else begin
            wait (ready === 1'b1);
            #(below(30 * PERIOD) + 1);
            ack_random = 1'b1;
            wait (ready !== 1'b1);
            #(below(10 * PERIOD) + 1);
            ack_random = 1'b0;
        end
    end

    // state read from the outputs, so that the gate netlist is driven alike
    localparam int RESET = 0, IDLE = 1, WAIT = 2, READY = 3, CLEAR = 4;
    int target;
    int reached[5];
    int asserted_in[5];
    int release_phases[2];

    function automatic int state_now(int previous);
        if (ready === 1'b1) return READY;
        if (bleed_en === 1'b1) return IDLE;
        if (hold_reset === 1'b1) return (previous == READY || previous == CLEAR) ? CLEAR : RESET;
        return WAIT;
    endfunction

    int state = RESET;
    always @(outputs) state = state_now(state);
    always @(negedge rst_n) state = RESET;

    // reset asserted in each state in turn, at any phase of the clock, for 1 ns to five cycles
    // power-up: rst_n low from the start, as an edge so that the asynchronous reset sees it
    initial begin
        rst_n = 1'b0;
        for (int trial = 0; trial < TRIALS; trial++) begin
            if (trial > 0) begin
                target = trial % 5;
                for (int cycle = 0; cycle < 400 && state != target; cycle++) @(posedge clk);
                #(below(PERIOD));
                asserted_in[state]++;
                rst_n = 1'b0;
            end

            // every combination of held inputs in half the trials, random inputs in the others
            if (trial % 2 == 0) begin
                {disc_fixed, long_fixed, ack_fixed} = 3'(trial / 2);
                fixed = 1'b1;
            end

            #(below(5 * PERIOD) + 1);

            // some releases exactly on a rising or a falling clock edge
            case (trial % 10)
                1: @(posedge clk);
                3: @(negedge clk);
                default: #(below(PERIOD));
            endcase
            release_phases[clk]++;
            rst_n = 1'b1;
            released = 1'b1;
            check_known();

            #(below(10) * PERIOD + 1);
            fixed = 1'b0;
        end
        #(20 * PERIOD);

        $display("trials = %0d", TRIALS);
        $display("asserted_in_reset = %0d", asserted_in[RESET]);
        $display("asserted_in_idle = %0d", asserted_in[IDLE]);
        $display("asserted_in_wait = %0d", asserted_in[WAIT]);
        $display("asserted_in_ready = %0d", asserted_in[READY]);
        $display("asserted_in_clear = %0d", asserted_in[CLEAR]);
        $display("released_clock_low = %0d", release_phases[0]);
        $display("released_clock_high = %0d", release_phases[1]);
        $display("reset_checks = %0d", reset_checks);
        $display("reset_value_errors = %0d", reset_value_errors);
        $display("unknown_events = %0d", unknown_events);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
