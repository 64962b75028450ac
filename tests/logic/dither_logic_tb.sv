// ----------------------------------------------------------------------------
// dither_logic_tb.sv
// Self-checking testbench of the logic around the ideal map
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dither_logic_tb;

    // ---------------------------------------------------------------- loop model

    localparam real GAIN      = 1.9825;
    localparam real VREF      = 0.5;
    localparam real THRESHOLD = 0.125;
    localparam real SEED      = 0.05;
    localparam real SWING     = 0.75;     // differential clip of the OTAs
    localparam real PERIOD    = 100.0;
    localparam real LATCH     = 2.0;      // SR latch delay after clk falls

    localparam int SETTLE_CYCLES         = 32;
    localparam int WORD_ITERATIONS       = 8;
    localparam int CONVERSION_ITERATIONS = 12;
    localparam int MODE_LATENCY          = 3;     // two sync stages and the issue edge
    localparam int FIRST_WORD_LIMIT      = 16;
    localparam int WORDS_IN_200          = 24;
    localparam int RECOVERY_ITERATIONS   = 30;
    localparam real SETTLED_RANGE        = 0.30;
    localparam int MAX_ITERATIONS        = 16384;
    localparam int MAX_REPORTS           = 40;

    // ---------------------------------------------------------------- device

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       mode   = 1'b0;
    logic       dec_up = 1'b0;
    logic       dec_dn = 1'b0;
    logic       sel;
    logic [7:0] word;
    logic       word_valid;
    logic [1:0] dec;
    logic       dec_first;

    dither_logic dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .mode       (mode),
        .dec_up     (dec_up),
        .dec_dn     (dec_dn),
        .sel        (sel),
        .word       (word),
        .word_valid (word_valid),
        .dec        (dec),
        .dec_first  (dec_first)
    );

    // ---------------------------------------------------------------- records

    // Index k is the clk cycle whose rising edge starts phi1 k. held[k] is
    // the value that the S/H captures at the end of phi1 k, and decision[k]
    // is the comparators' decision on it.
    real held         [MAX_ITERATIONS];
    int  decision     [MAX_ITERATIONS];
    bit  seeded       [MAX_ITERATIONS];
    bit  expect_seed  [MAX_ITERATIONS];
    bit  governed     [MAX_ITERATIONS];
    bit  driven       [MAX_ITERATIONS];
    int  position     [MAX_ITERATIONS];

    int  iteration       = 0;
    int  failures        = 0;
    int  checks          = 0;
    real pin_level       = SEED;
    int  kick_iteration  = -1;
    real kick_level      = 0.0;

    // ---------------------------------------------------------------- reference state

    bit  holding         = 1'b1;
    int  start_iteration = MAX_ITERATIONS;
    int  running_from    = MAX_ITERATIONS;
    int  release_edge    = MAX_ITERATIONS;
    int  pending_entry   = -1;
    bit  pending_mode    = 1'b0;
    bit  reference_mode  = 1'b0;
    int  block_start     = 0;
    bit  checking        = 1'b0;
    logic [7:0] last_word = 8'd128;

    // Per-release word count and first strobe (DR-11)
    int  first_word_edge = -1;
    int  words_in_window = 0;

    // Driven conversions seen at the pins
    int  conversion [CONVERSION_ITERATIONS];
    int  reference_conversion [CONVERSION_ITERATIONS];
    int  conversion_length    = -1;
    bit  reference_valid      = 1'b0;
    int  conversions_compared = 0;

    // ---------------------------------------------------------------- helpers

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL at cycle %0d: %s", iteration, message);
    endtask

    task automatic expect_true(input bit condition, input string message);
        checks++;
        if (!condition) fail(message);
    endtask

    function automatic int decide(input real x);
        if (x > THRESHOLD)       return 1;
        else if (x < -THRESHOLD) return -1;
        else                     return 0;
    endfunction

    function automatic real clip(input real x);
        if (x > SWING)  return SWING;
        if (x < -SWING) return -SWING;
        return x;
    endfunction

    function automatic logic [1:0] encode(input int d);
        return {d == 1, d == -1};
    endfunction

    function automatic logic [7:0] correct(input int last);
        int sum;
        sum = 128;
        for (int i = 0; i < WORD_ITERATIONS; i++)
            sum += decision[last - WORD_ITERATIONS + 1 + i] * (1 << (WORD_ITERATIONS - 1 - i));
        if (sum < 0)   sum = 0;
        if (sum > 255) sum = 255;
        return 8'(sum);
    endfunction

    // sel may move only while clk is low, so the S/H sees it steady in phi1.
    always @(sel)
        if (checking && rst_n && clk)
            fail("sel changed while clk was high");

    // ---------------------------------------------------------------- reference sequencer

    task automatic reference_iteration(input int k);
        expect_seed[k] = 1'b1;
        governed[k]    = 1'b0;
        driven[k]      = reference_mode;
        position[k]    = -1;

        if (holding) begin
            if (k != start_iteration) return;
            holding        = 1'b0;
            reference_mode = mode;
            block_start    = k;
            pending_entry  = -1;
        end else if (k == pending_entry) begin
            reference_mode = pending_mode;
            block_start    = k;
            pending_entry  = -1;
        end

        governed[k] = 1'b1;
        driven[k]   = reference_mode;
        if (reference_mode) begin
            position[k]    = (k - block_start) % CONVERSION_ITERATIONS;
            expect_seed[k] = (position[k] == 0);
        end else begin
            position[k]    = (k - block_start) % WORD_ITERATIONS;
            expect_seed[k] = (k == block_start)
                          || (k - 3 >= block_start && !expect_seed[k - 1] && !expect_seed[k - 2]
                              && decision[k - 2] != 0 && decision[k - 2] == decision[k - 3]);
        end
    endtask

    // ---------------------------------------------------------------- edge checks

    task automatic check_edge(input int k);
        bit expect_first, expect_valid;

        if (k < running_from) begin
            expect_true(dec == 2'b00 && !dec_first && !word_valid, "output active in reset or hold");
            expect_true(word == last_word, "word moved in reset or hold");
            return;
        end

        expect_true(dec == encode(decision[k - 1]),
                    $sformatf("dec %b is not the decision %0d of cycle %0d", dec, decision[k - 1], k - 1));

        expect_first = governed[k - 1] && driven[k - 1] && position[k - 1] == 0;
        expect_true(dec_first == expect_first,
                    $sformatf("dec_first %b, expected %b", dec_first, expect_first));

        expect_valid = governed[k - 1] && !driven[k - 1] && position[k - 1] == WORD_ITERATIONS - 1;
        expect_true(word_valid == expect_valid,
                    $sformatf("word_valid %b, expected %b", word_valid, expect_valid));

        if (word_valid && expect_valid)
            expect_true(word == correct(k - 1),
                        $sformatf("word %0d, its decisions give %0d", word, correct(k - 1)));
        if (!word_valid)
            expect_true(word == last_word, "word moved without word_valid");
        last_word = word;

        if (word_valid) begin
            if (first_word_edge < 0) first_word_edge = k;
            if (k - release_edge <= 200) words_in_window++;
        end

        // Driven conversions as a tester sees them
        if (dec_first) begin
            conversion_length = 0;
        end
        if (conversion_length >= 0 && conversion_length < CONVERSION_ITERATIONS) begin
            conversion[conversion_length] = (dec == 2'b10) ? 1 : (dec == 2'b01) ? -1 : 0;
            conversion_length++;
            if (conversion_length == CONVERSION_ITERATIONS) begin
                if (!reference_valid) begin
                    reference_conversion = conversion;
                    reference_valid      = 1'b1;
                end else begin
                    expect_true(conversion == reference_conversion, "driven conversion differs from the first");
                    conversions_compared++;
                end
                conversion_length = -1;
            end
        end
    endtask

    // ---------------------------------------------------------------- one cycle

    // Starts and ends in the middle of the low phase, where inputs change.
    task automatic cycle();
        bit  sel_phi1;
        real residue;
        int  k;

        if (iteration >= MAX_ITERATIONS - 1) $fatal(1, "record length exceeded");
        #(PERIOD / 4);
        clk = 1'b1;
        iteration++;
        k = iteration;

        #1;
        check_edge(k);
        sel_phi1  = sel;
        seeded[k] = sel;
        reference_iteration(k);
        if (checking)
            expect_true(seeded[k] == expect_seed[k],
                        $sformatf("sel %b in phi1, expected %b", seeded[k], expect_seed[k]));

        #(PERIOD / 2 - 1);
        clk = 1'b0;
        residue     = clip(GAIN * held[k - 1] - (GAIN - 1.0) * decision[k - 1] * VREF);
        held[k]     = sel_phi1 ? pin_level : residue;
        if (k == kick_iteration) held[k] = kick_level;
        decision[k] = decide(held[k]);

        #(LATCH);
        dec_up = (decision[k] == 1);
        dec_dn = (decision[k] == -1);
        #(PERIOD / 4 - LATCH);
    endtask

    task automatic run(input int cycles);
        for (int i = 0; i < cycles; i++) cycle();
    endtask

    // ---------------------------------------------------------------- stimulus actions

    task automatic assert_reset();
        rst_n = 1'b0;
        #1;
        expect_true(sel && !word_valid && !dec_first && dec == 2'b00 && word == 8'd128,
                    "outputs not at reset values right after rst_n fell");
        last_word    = 8'd128;
        holding      = 1'b1;
        running_from = MAX_ITERATIONS;
        start_iteration = MAX_ITERATIONS;
        pending_entry   = -1;
        conversion_length = -1;
    endtask

    // rst_n rises before rising edge r; the synchroniser releases after edge
    // r + 1, and the hold ends SETTLE_CYCLES edges later at release_edge.
    task automatic release_reset();
        int r;
        rst_n           = 1'b1;
        r               = iteration + 1;
        release_edge    = r + 1 + SETTLE_CYCLES;
        running_from    = release_edge + 1;
        start_iteration = release_edge + 2;
        first_word_edge = -1;
        words_in_window = 0;
    endtask

    task automatic set_mode(input bit value);
        if (value == mode) return;
        mode = value;
        if (!holding) begin
            pending_entry = iteration + 1 + MODE_LATENCY;
            pending_mode  = value;
        end
    endtask

    task automatic set_input(input real level);
        pin_level         = level;
        reference_valid   = 1'b0;
        conversion_length = -1;
    endtask

    // A kick beyond the repelling point sticks the model at a rail.
    task automatic stick_at(input real level, input string name);
        int kick, reseeds;
        kick           = iteration + 3;
        kick_iteration = kick;
        kick_level     = level;
        run(3 + RECOVERY_ITERATIONS + 10);
        reseeds = 0;
        for (int k = kick + 2; k <= kick + 6; k++)
            if (seeded[k] && decision[k - 2] == decide(level) && decision[k - 3] == decide(level))
                reseeds++;
        expect_true(reseeds == 1, $sformatf("%s: %0d reseeds on equal decisions, expected 1", name, reseeds));
        check_recovery(kick, name);
    endtask

    task automatic check_recovery(input int from, input string name);
        bit settled;
        settled = 1'b1;
        for (int k = from + RECOVERY_ITERATIONS; k <= iteration; k++)
            if (held[k] > SETTLED_RANGE || held[k] < -SETTLED_RANGE) settled = 1'b0;
        expect_true(settled, $sformatf("%s: residue outside +-0.30 V %0d cycles on", name, RECOVERY_ITERATIONS));
    endtask

    task automatic check_start(input string name);
        expect_true(first_word_edge > 0 && first_word_edge - release_edge <= FIRST_WORD_LIMIT,
                    $sformatf("%s: first word_valid %0d cycles after release", name, first_word_edge - release_edge));
        expect_true(words_in_window >= WORDS_IN_200,
                    $sformatf("%s: %0d words in 200 cycles after release", name, words_in_window));
        for (int k = release_edge - SETTLE_CYCLES + 1; k <= release_edge; k++)
            expect_true(seeded[k], $sformatf("%s: sel low in hold cycle %0d", name, k));
    endtask

    task automatic check_driven_repeats(input string name, input int expected);
        expect_true(conversions_compared >= expected,
                    $sformatf("%s: %0d repeated conversions, expected %0d", name, conversions_compared, expected));
        conversions_compared = 0;
    endtask

    // ---------------------------------------------------------------- sequence

    int entry;

    initial begin
        for (int k = 0; k < MAX_ITERATIONS; k++) begin
            held[k] = 0.0; decision[k] = 0; seeded[k] = 1'b0; expect_seed[k] = 1'b0;
            governed[k] = 1'b0; driven[k] = 1'b0; position[k] = -1;
        end

        // Reset with the clock running. The first two cycles are not checked,
        // because two-state flops start at 0 and see no reset edge until clk
        // runs. Later resets are asserted mid-run and checked at once.
        run(2);
        checking = 1'b1;
        run(23);
        release_reset();
        run(300);
        check_start("first release");

        // Free run on the attractor, where no reseed is expected
        entry = iteration;
        run(2000);
        for (int k = entry + 1; k <= iteration; k++)
            expect_true(!seeded[k], $sformatf("reseed on the attractor at cycle %0d", k));

        // Stuck at each rail
        stick_at(0.6, "stuck high");
        stick_at(-0.6, "stuck low");
        stick_at(0.7, "stuck high again");

        // Driven conversions whose last and next first decisions are equal
        // and outer must never be reseeded
        set_input(0.19985);
        set_mode(1'b1);
        run(MODE_LATENCY + 12 * CONVERSION_ITERATIONS);
        check_driven_repeats("driven +199.85 mV", 10);
        set_input(-0.19985);
        run(12 * CONVERSION_ITERATIONS);
        check_driven_repeats("driven -199.85 mV", 10);
        set_input(0.45);
        run(12 * CONVERSION_ITERATIONS);
        check_driven_repeats("driven 0.45 V", 10);
        set_input(0.6);
        run(12 * CONVERSION_ITERATIONS);
        check_driven_repeats("driven 0.6 V", 10);

        // Back to autonomous from a loop stuck by the driven input
        run(5);
        set_input(SEED);
        set_mode(1'b0);
        entry = iteration + 1 + MODE_LATENCY;
        run(MODE_LATENCY + 60);
        expect_true(seeded[entry], "no reseed on entry to autonomous mode");
        check_recovery(entry, "recovery from driven 0.6 V");

        set_input(0.45);
        set_mode(1'b1);
        run(MODE_LATENCY + 2 * CONVERSION_ITERATIONS + 7);
        set_input(SEED);
        set_mode(1'b0);
        entry = iteration + 1 + MODE_LATENCY;
        run(MODE_LATENCY + 60);
        check_recovery(entry, "recovery from driven 0.45 V");

        // Mode changes at every position of a word and a conversion
        for (int offset = 0; offset < CONVERSION_ITERATIONS; offset++) begin
            set_input(0.2 - 0.033 * offset);
            set_mode(1'b1);
            run(MODE_LATENCY + CONVERSION_ITERATIONS + offset);
            set_input(SEED);
            set_mode(1'b0);
            run(MODE_LATENCY + WORD_ITERATIONS + (offset * 5) % WORD_ITERATIONS);
        end
        run(100);

        // Reset in driven mode: the first iteration starts a conversion
        set_input(-0.19985);
        set_mode(1'b1);
        run(MODE_LATENCY + 30);
        assert_reset();
        run(7);
        release_reset();
        run(SETTLE_CYCLES + 5 + 10 * CONVERSION_ITERATIONS);
        check_driven_repeats("driven after reset", 9);
        expect_true(first_word_edge < 0, "word_valid in driven mode");

        // Back to autonomous and a last reset there
        set_input(SEED);
        set_mode(1'b0);
        run(MODE_LATENCY + 200);
        assert_reset();
        run(3);
        release_reset();
        run(300);
        check_start("second release");
        stick_at(-0.7, "stuck low after reset");
        run(100);

        $display("logic bench: %0d cycles, %0d checks", iteration, checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
