`timescale 1ns / 1ps
// ============================================================================
// readout.sv   temperature readout with trim store
// ============================================================================

module readout (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               reg_we,
    input  logic        [3:0]  reg_addr,
    input  logic        [15:0] reg_wdata,
    output logic        [15:0] reg_rdata,
    input  logic        [11:0] adc_code,
    input  logic               adc_valid,
    output logic               range_hg,
    output logic               pd,
    output logic        [15:0] temp,        // signed, 1/128 C a step
    output logic               temp_valid
);

    localparam logic [3:0]  ADDRESS_CTRL   = 4'd0;
    localparam logic [3:0]  ADDRESS_BLANK  = 4'd1;
    localparam logic [3:0]  ADDRESS_TEMP   = 4'd11;
    localparam logic [3:0]  ADDRESS_STATUS = 4'd12;

    localparam logic [15:0] BLANK_RESET    = 16'd3000;     // 60 us at 50 MHz

    logic rst_sync_n;

    readout_reset_sync u_reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // ------------------------------------------------------------------------
    // Control registers
    // ------------------------------------------------------------------------
    logic [4:0]  ctrl;
    logic [15:0] blank;
    logic [15:0] blank_count;
    logic        ctrl_write;
    logic        blank_reload;

    // Blanking restarts at a range change and at power-down exit.
    assign ctrl_write   = reg_we && reg_addr == ADDRESS_CTRL;
    assign blank_reload = ctrl_write && ((reg_wdata[0] != ctrl[0]) || (ctrl[4] && !reg_wdata[4]));

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ctrl        <= '0;
            blank       <= BLANK_RESET;
            blank_count <= BLANK_RESET;
        end else begin
            if (ctrl_write)
                ctrl <= reg_wdata[4:0];
            if (reg_we && reg_addr == ADDRESS_BLANK)
                blank <= reg_wdata;
            if (blank_reload)
                blank_count <= blank;
            else if (blank_count != '0)
                blank_count <= blank_count - 16'd1;
        end
    end

    assign range_hg = ctrl[0];
    assign pd       = ctrl[4];

    // ------------------------------------------------------------------------
    // Trim store
    // ------------------------------------------------------------------------
    logic               busy;
    logic               trim_ok;
    logic               trim_refused;
    logic               commit_start;
    logic               commit_done;
    logic        [15:0] trim_read;
    logic        [15:0] c1;
    logic        [26:0] gain;
    logic signed [15:0] k2;
    logic signed [15:0] k3;

    readout_trim u_trim (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .write        (reg_we),
        .address      (reg_addr),
        .write_data   (reg_wdata),
        .read_data    (trim_read),
        .range_hg     (range_hg),
        .busy         (busy),
        .trim_ok      (trim_ok),
        .trim_refused (trim_refused),
        .commit_start (commit_start),
        .commit_done  (commit_done),
        .c1           (c1),
        .gain         (gain),
        .k2           (k2),
        .k3           (k3)
    );

    // ------------------------------------------------------------------------
    // Average
    // ------------------------------------------------------------------------
    logic [2:0]  log2_count;
    logic [5:0]  last_index;
    logic [17:0] sum;
    logic [17:0] sum_next;
    logic [17:0] average;
    logic [5:0]  count;
    logic        counts;
    logic        complete;
    logic        clear;

    assign log2_count = (ctrl[3:1] == 3'd7) ? 3'd6 : ctrl[3:1];
    assign last_index = ~(6'h3F << log2_count);
    assign sum_next   = sum + {6'd0, adc_code};
    assign average    = sum_next << (3'd6 - log2_count);      // u12.6, exact
    assign clear      = ctrl_write || commit_start;
    assign counts     = adc_valid && !pd && blank_count == '0 && trim_ok && !busy && !clear;
    assign complete   = counts && count == last_index;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            sum   <= '0;
            count <= '0;
        end else if (clear || complete) begin
            sum   <= '0;
            count <= '0;
        end else if (counts) begin
            sum   <= sum_next;
            count <= count + 6'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Word
    // ------------------------------------------------------------------------
    logic        word_active;
    logic        word_done;
    logic        word_out_of_range;
    logic [15:0] word;
    logic        out_of_range;
    logic        word_valid;

    // An average that completes while the previous word is still computed,
    // conversions under 116 clocks apart at N = 1, is dropped.
    readout_word u_word (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .start        (complete && !word_active),
        .abort        (clear),
        .average      (average),
        .range_hg     (range_hg),
        .c1           (c1),
        .gain         (gain),
        .k2           (k2),
        .k3           (k3),
        .active       (word_active),
        .done         (word_done),
        .out_of_range (word_out_of_range),
        .word         (word)
    );

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            temp         <= '0;
            temp_valid   <= 1'b0;
            out_of_range <= 1'b0;
            word_valid   <= 1'b0;
        end else begin
            temp_valid <= word_done && !word_out_of_range;
            if (word_done) begin
                temp         <= word;
                out_of_range <= word_out_of_range;
                word_valid   <= !word_out_of_range;
            end
            // TEMP no longer holds a word of the present settings.
            if (ctrl_write || commit_done)
                word_valid <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------
    logic [15:0] status;

    assign status = {11'd0, trim_refused, word_valid, out_of_range, busy, trim_ok};

    always_comb begin
        case (reg_addr)
            ADDRESS_CTRL:   reg_rdata = {11'd0, ctrl};
            ADDRESS_BLANK:  reg_rdata = blank;
            ADDRESS_TEMP:   reg_rdata = temp;
            ADDRESS_STATUS: reg_rdata = status;
            default:        reg_rdata = trim_read;
        endcase
    end

endmodule
