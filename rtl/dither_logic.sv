// ----------------------------------------------------------------------------
// dither_logic.sv
// Iteration sequencer, reseed and digital correction
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dither_logic #(
    parameter int SETTLE_CYCLES         = 32,
    parameter int WORD_ITERATIONS       = 8,
    parameter int CONVERSION_ITERATIONS = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       dec_up,
    input  logic       dec_dn,
    output logic       sel,
    output logic [7:0] word,
    output logic       word_valid,
    output logic [1:0] dec,
    output logic       dec_first
);

    // ---------------------------------------------------------------- reset

    logic [1:0] reset_sync;
    logic       reset_released;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_released = reset_sync[1];

    // The loop's common-mode feedback needs about 20 clocks after the clock
    // starts, so the sequencer stays in reset with sel high for SETTLE_CYCLES
    // more clocks. The S/H reloads the seed on every one of them.
    logic [5:0] settle_count;
    logic       running;

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released)    settle_count <= '0;
        else if (!running)      settle_count <= settle_count + 6'd1;

    assign running = (settle_count == 6'(SETTLE_CYCLES));

    // ---------------------------------------------------------------- mode sync

    logic [1:0] mode_sync;

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) mode_sync <= '0;
        else                 mode_sync <= {mode_sync[0], mode};

    // ---------------------------------------------------------------- decision

    // The SR latches change at the falling edge, so their value is steady at
    // the rising edge. A decision registered at rising edge k+1 belongs to the
    // sample that the S/H took in phi1 of cycle k.
    logic signed [1:0] value;

    always_comb
        if (dec_up && !dec_dn)      value = 2'sd1;
        else if (dec_dn && !dec_up) value = -2'sd1;
        else                        value = 2'sd0;

    // ---------------------------------------------------------------- issue

    // Each issued iteration is described by these registers during the phi1
    // that follows the edge that set them. sel_request reaches sel at the
    // next falling edge.
    logic       issue_active;
    logic       issue_driven;
    logic [3:0] issue_position;
    logic       sel_request;

    // The same description one edge later, when its decision arrives
    logic       arrive_active;
    logic       arrive_driven;
    logic [3:0] arrive_position;
    logic       arrive_seeded;

    logic       entry;
    logic       block_end;
    logic       reseed;

    assign entry     = !issue_active || (mode_sync[1] != issue_driven);
    assign block_end = issue_driven
                     ? (issue_position == 4'(CONVERSION_ITERATIONS - 1))
                     : (issue_position == 4'(WORD_ITERATIONS - 1));

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) begin
            issue_active   <= 1'b0;
            issue_driven   <= 1'b0;
            issue_position <= '0;
            sel_request    <= 1'b1;
        end else if (!running) begin
            issue_active   <= 1'b0;
            issue_driven   <= 1'b0;
            issue_position <= '0;
            sel_request    <= 1'b1;
        end else if (entry) begin
            issue_active   <= 1'b1;
            issue_driven   <= mode_sync[1];
            issue_position <= '0;
            sel_request    <= 1'b1;
        end else begin
            issue_position <= block_end ? 4'd0 : issue_position + 4'd1;
            sel_request    <= issue_driven ? block_end : reseed;
        end

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) begin
            arrive_active   <= 1'b0;
            arrive_driven   <= 1'b0;
            arrive_position <= '0;
            arrive_seeded   <= 1'b0;
        end else begin
            arrive_active   <= issue_active;
            arrive_driven   <= issue_driven;
            arrive_position <= issue_position;
            arrive_seeded   <= sel_request;
        end

    // ---------------------------------------------------------------- sel

    // Falling-edge register, so sel is steady through every phi1
    always_ff @(negedge clk or negedge reset_released)
        if (!reset_released) sel <= 1'b1;
        else                 sel <= sel_request;

    // ---------------------------------------------------------------- reseed

    // Two successive equal outer decisions cannot occur on the attractor.
    // The comparison is skipped while a seed is already issued and its
    // decision has not arrived, so a stuck loop is reseeded once.
    logic              history_valid;
    logic signed [1:0] history;
    logic              compare;

    assign compare = arrive_active && !arrive_driven && !sel_request;
    assign reseed  = compare && history_valid && (value != 2'sd0) && (value == history);

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) begin
            history_valid <= 1'b0;
            history       <= 2'sd0;
        end else begin
            history_valid <= compare;
            history       <= value;
        end

    // ---------------------------------------------------------------- word

    logic signed [9:0] sum, sum_next, code;

    assign sum_next = (arrive_position == 4'd0) ? 10'(value) : (sum <<< 1) + 10'(value);
    assign code     = sum_next + 10'sd128;

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) begin
            sum        <= '0;
            word       <= 8'd128;
            word_valid <= 1'b0;
        end else if (arrive_active && !arrive_driven) begin
            sum        <= sum_next;
            word_valid <= (arrive_position == 4'(WORD_ITERATIONS - 1));
            if (arrive_position == 4'(WORD_ITERATIONS - 1))
                word <= (code < 0) ? 8'd0 : (code > 10'sd255) ? 8'd255 : code[7:0];
        end else begin
            word_valid <= 1'b0;
        end

    // ---------------------------------------------------------------- outputs

    always_ff @(posedge clk or negedge reset_released)
        if (!reset_released) begin
            dec       <= 2'b00;
            dec_first <= 1'b0;
        end else if (!running) begin
            dec       <= 2'b00;
            dec_first <= 1'b0;
        end else begin
            dec       <= {dec_up, dec_dn};
            dec_first <= arrive_active && arrive_driven && arrive_seeded;
        end

endmodule
