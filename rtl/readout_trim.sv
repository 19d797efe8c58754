`timescale 1ns / 1ps
// ============================================================================
// readout_trim.sv   trim store, commit checks and gain divider
// ============================================================================

module readout_trim (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               write,
    input  logic        [3:0]  address,
    input  logic        [15:0] write_data,
    output logic        [15:0] read_data,     // registers 2 to 10, else zero
    input  logic               range_hg,
    output logic               busy,
    output logic               trim_ok,
    output logic               trim_refused,
    output logic               commit_start,
    output logic               commit_done,
    output logic        [15:0] c1,            // u12.4 code
    output logic        [26:0] gain,          // u0.27 C a code
    output logic signed [15:0] k2,
    output logic signed [15:0] k3
);

    `include "readout_params.svh"

    localparam logic [3:0]  ADDRESS_FIRST = 4'd2;
    localparam logic [3:0]  ADDRESS_LAST  = 4'd9;
    localparam logic [3:0]  ADDRESS_CRC   = 4'd10;

    localparam logic [15:0] CRC_INIT      = 16'hFFFF;
    localparam logic [15:0] CRC_POLY      = 16'h1021;

    // 16 (T2 - T1): the dividend in 12.4 codes
    localparam logic [15:0] WIDE_DIVIDEND = 16'd1600;
    localparam logic [15:0] HG_DIVIDEND   = 16'd800;

    localparam logic [4:0]  LAST_BIT      = 5'd26;

    // The gain has no integer bit: a span at or below T2 - T1 codes would
    // overflow the divider, so the windows must keep spans above it.
    if (WIDE_SPAN_MIN <= WIDE_DIVIDEND || HG_SPAN_MIN <= HG_DIVIDEND) begin : g_span_check
        $error("readout_trim: a span window reaches the gain's integer bit");
    end

    typedef enum logic [2:0] {
        IDLE,
        CRC,
        CHECK,
        DIVIDE,
        SWAP
    } state_t;

    // Sixteen steps of the bit-serial CRC, data MSB first
    function automatic logic [15:0] crc16_word(input logic [15:0] crc, input logic [15:0] data);
        logic [15:0] value;
        value = crc;
        for (int i = 15; i >= 0; i = i - 1)
            value = {value[14:0], 1'b0} ^ ((value[15] ^ data[i]) ? CRC_POLY : 16'h0000);
        crc16_word = value;
    endfunction

    function automatic logic [15:0] register_read(input logic [3:0]        index,
                                                  input logic [7:0][15:0] set,
                                                  input logic [15:0]      crc);
        case (index)
            4'd2:    register_read = set[0];
            4'd3:    register_read = set[1];
            4'd4:    register_read = set[2];
            4'd5:    register_read = set[3];
            4'd6:    register_read = set[4];
            4'd7:    register_read = set[5];
            4'd8:    register_read = set[6];
            4'd9:    register_read = set[7];
            4'd10:   register_read = crc;
            default: register_read = '0;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Staging set
    // ------------------------------------------------------------------------
    // Index 0 to 7 holds registers 2 to 9.
    logic [7:0][15:0] staging;
    logic      [15:0] trim_crc;      // register 10
    logic             staging_write;

    assign staging_write = write && !busy && address >= ADDRESS_FIRST && address <= ADDRESS_LAST;
    assign commit_start  = write && !busy && address == ADDRESS_CRC;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            staging[0] <= '0;
            staging[1] <= '0;
            staging[2] <= '0;
            staging[3] <= '0;
            staging[4] <= CURV_WIDE_K2_RESET;
            staging[5] <= CURV_WIDE_K3_RESET;
            staging[6] <= CURV_HG_K2_RESET;
            staging[7] <= CURV_HG_K3_RESET;
        end else if (staging_write) begin
            staging[3'(address - ADDRESS_FIRST)] <= write_data;
        end
    end

    // A continuous assignment, as Icarus cannot make an always_comb sensitive
    // to single words of a packed array.
    assign read_data = register_read(address, staging, trim_crc);

    // ------------------------------------------------------------------------
    // Commit
    // ------------------------------------------------------------------------
    state_t             state;
    logic        [15:0] work;          // CRC, then the divider's remainder
    logic        [4:0]  bit_index;     // CRC word, then quotient bit
    logic               high_gain;     // range under check or division

    logic        [15:0] wide_c1;
    logic        [15:0] hg_c1;
    logic        [26:0] wide_gain;
    logic        [26:0] hg_gain;
    logic signed [15:0] wide_k2;
    logic signed [15:0] wide_k3;
    logic signed [15:0] hg_k2;
    logic signed [15:0] hg_k3;

    logic        [15:0] trim_lo;
    logic        [15:0] trim_hi;
    logic        [16:0] span;
    logic               window_ok;
    logic        [16:0] shifted;
    logic        [17:0] difference;
    logic               fits;

    assign trim_lo = high_gain ? staging[2] : staging[0];
    assign trim_hi = high_gain ? staging[3] : staging[1];
    assign span    = {1'b0, trim_hi} - {1'b0, trim_lo};

    // Commit windows, inclusive
    assign window_ok = high_gain ?
        (trim_lo >= HG_LO_MIN && trim_lo <= HG_LO_MAX && !span[16] &&
         span[15:0] >= HG_SPAN_MIN && span[15:0] <= HG_SPAN_MAX) :
        (trim_lo >= WIDE_LO_MIN && trim_lo <= WIDE_LO_MAX && !span[16] &&
         span[15:0] >= WIDE_SPAN_MIN && span[15:0] <= WIDE_SPAN_MAX);

    // Restoring division, one quotient bit a clock
    assign shifted    = {work, 1'b0};
    assign difference = {1'b0, shifted} - {2'b00, span[15:0]};
    assign fits       = !difference[17];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            trim_crc     <= '0;
            work         <= '0;
            bit_index    <= '0;
            high_gain    <= 1'b0;
            trim_ok      <= 1'b0;
            trim_refused <= 1'b0;
            wide_c1      <= '0;
            hg_c1        <= '0;
            wide_gain    <= '0;
            hg_gain      <= '0;
            wide_k2      <= '0;
            wide_k3      <= '0;
            hg_k2        <= '0;
            hg_k3        <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (commit_start) begin
                        trim_crc     <= write_data;
                        work         <= CRC_INIT;
                        bit_index    <= '0;
                        high_gain    <= 1'b0;
                        trim_refused <= 1'b0;
                        state        <= CRC;
                    end
                end
                CRC: begin
                    work      <= crc16_word(work, staging[bit_index[2:0]]);
                    bit_index <= (bit_index == 5'd7) ? '0 : bit_index + 5'd1;
                    if (bit_index == 5'd7)
                        state <= CHECK;
                end
                // CRC and wide window, then high-gain window
                CHECK: begin
                    if (!window_ok || (!high_gain && work != trim_crc)) begin
                        trim_refused <= 1'b1;
                        state        <= IDLE;
                    end else if (!high_gain) begin
                        high_gain <= 1'b1;
                    end else begin
                        high_gain <= 1'b0;
                        work      <= WIDE_DIVIDEND;
                        state     <= DIVIDE;
                    end
                end
                DIVIDE: begin
                    // The active gains change here; no word runs while busy.
                    work      <= fits ? difference[15:0] : shifted[15:0];
                    bit_index <= (bit_index == LAST_BIT) ? '0 : bit_index + 5'd1;
                    if (high_gain)
                        hg_gain <= {hg_gain[25:0], fits};
                    else
                        wide_gain <= {wide_gain[25:0], fits};
                    if (bit_index == LAST_BIT) begin
                        high_gain <= 1'b1;
                        work      <= HG_DIVIDEND;
                        if (high_gain)
                            state <= SWAP;
                    end
                end
                SWAP: begin
                    wide_c1 <= staging[0];
                    hg_c1   <= staging[2];
                    wide_k2 <= staging[4];
                    wide_k3 <= staging[5];
                    hg_k2   <= staging[6];
                    hg_k3   <= staging[7];
                    trim_ok <= 1'b1;
                    state   <= IDLE;
                end
                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    assign busy        = (state != IDLE);
    assign commit_done = (state == SWAP);

    // ------------------------------------------------------------------------
    // Active set of the selected range
    // ------------------------------------------------------------------------
    assign c1   = range_hg ? hg_c1   : wide_c1;
    assign gain = range_hg ? hg_gain : wide_gain;
    assign k2   = range_hg ? hg_k2   : wide_k2;
    assign k3   = range_hg ? hg_k3   : wide_k3;

endmodule
