// ----------------------------------------------------------------------------
// dither_logic_reset_tb.sv
// Four-state reset test: no unknown output after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dither_logic_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'bx;
    logic       mode   = 1'bx;
    logic       dec_up = 1'bx;
    logic       dec_dn = 1'bx;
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

    int        unknown_outputs = 0;
    int        samples         = 0;
    bit        sampling        = 1'b0;
    logic [7:0] lfsr           = 8'h5a;

    wire [12:0] outputs = {sel, word, word_valid, dec, dec_first};

    task automatic sample(input string where);
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("unknown output bit %0d at %0t ns (%s)", i, $time, where);
            end
    endtask

    // ---------------------------------------------------------------- clock

    always #(PERIOD / 2) clk = ~clk;

    // Sample just after each edge, once reset has been asserted.
    always @(clk) if (sampling) begin
        #1 sample(clk ? "after rising edge" : "after falling edge");
    end

    // Known decisions from a small LFSR once reset is released, changed
    // just after the falling edge like the comparators' SR latches.
    always @(negedge clk) if (rst_n === 1'b1) begin
        #2;
        lfsr   = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        dec_up = lfsr[0];
        dec_dn = lfsr[1] & ~lfsr[0];
    end

    // ---------------------------------------------------------------- sequence

    initial begin
        // Inputs unknown, then reset asserted before any clock edge
        #10 rst_n = 1'b0;
        #1  sampling = 1'b1;
        sample("right after rst_n fell");

        #(20 * PERIOD);
        mode = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;

        #(200 * PERIOD);
        mode = 1'b1;
        #(100 * PERIOD);
        mode = 1'b0;
        #(50 * PERIOD);

        // Reset again mid-run, then release in driven mode
        rst_n = 1'b0;
        #1 sample("right after a second reset");
        #(10 * PERIOD);
        mode = 1'b1;
        rst_n = 1'b1;
        #(100 * PERIOD);

        if (samples < 100) begin
            $display("reset test took only %0d samples", samples);
            $fatal(1);
        end
        $display("reset test: %0d samples of %0d outputs", samples, $bits(outputs));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
