`timescale 1ns / 1ps
// ============================================================================
// readout_word.sv   average code to temperature word
// ============================================================================

module readout_word (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               abort,
    input  logic        [17:0] average,       // u12.6 code
    input  logic               range_hg,
    input  logic        [15:0] c1,            // u12.4 code
    input  logic        [26:0] gain,          // u0.27 C a code
    input  logic signed [15:0] k2,            // 2^-24 per C
    input  logic signed [15:0] k3,            // 2^-30 per C^2
    output logic               active,
    output logic               done,
    output logic               out_of_range,
    output logic        [15:0] word
);

    // ------------------------------------------------------------------------
    // Fixed point
    // ------------------------------------------------------------------------
    // With d = T_lin - T1, e = d - (T2 - T1) and s = k2 + k3 d, the word is
    //   T = T1 + d (1 + e s)
    //
    //   x = c - c1          s12.6   exact
    //   d = x gain          s8.18   floor; gain floored to 2^-27
    //   s = k2 + k3 d       2^-32   floor
    //   u = e s             2^-23   floor
    //   T - T1 = d (1 + u)  2^-14   floor
    //   word = floor(128 T + 1/2)
    //
    // Error budget inside the clamp, any k2 and k3 (|dT/dd| <= 2.5):
    //   gain, 1373 codes x 2^-27, and d floor 2^-18  2.5 x 1.4e-5 = 3.5e-5 C
    //   s floor 2^-32 x |d e| <= 9375                            2.2e-6 C
    //   u floor 2^-23 x |d| <= 135                               1.6e-5 C
    //   T floor 2^-14                                            6.1e-5 C
    //   round to 1/128 C                                         3.9e-3 C
    //   total                                                    4.0e-3 C
    //
    // The clamp is decided on the full product x gain. An average off a bound
    // lies at least 1/(64 span) C from it, and the floored gain moves d by less
    // than 2.5 span 2^-27, so the decision is exact for spans below 916 codes.

    localparam logic signed [12:0] WIDE_LOW  = -13'sd50;   // clamp less T1
    localparam logic signed [12:0] WIDE_HIGH =  13'sd135;
    localparam logic signed [12:0] HG_LOW    = -13'sd60;
    localparam logic signed [12:0] HG_HIGH   =  13'sd125;

    localparam logic [8:0]  WIDE_INTERVAL = 9'd100;        // T2 - T1
    localparam logic [8:0]  HG_INTERVAL   = 9'd50;

    localparam logic [27:0] ONE        = 28'd1 << 23;      // 1 at 2^-23
    localparam logic [27:0] WIDE_ROUND = 28'd64;           // T1 + 2^-8 C at 2^-14
    localparam logic [27:0] HG_ROUND   = 28'd163904;

    localparam logic [4:0]  LAST_BIT   = 5'd26;

    typedef enum logic [3:0] {
        IDLE,
        SUB_C1,
        MUL_GAIN,
        CLAMP,
        MUL_K3,
        ADD_K2,
        MUL_E,
        ADD_ONE,
        MUL_D,
        ADD_T1,
        FINISH
    } state_t;

    state_t             state;
    logic signed [28:0] acc_high;
    logic        [26:0] acc_low;
    logic        [4:0]  bit_index;
    logic signed [26:0] d;
    logic               clamped;
    logic               saturate_high;

    // ------------------------------------------------------------------------
    // Shared adder
    // ------------------------------------------------------------------------
    logic        [8:0]  e_whole;
    logic        [27:0] operand;
    logic        [27:0] d_operand;
    logic        [27:0] e_operand;
    logic        [27:0] k2_operand;
    logic        [28:0] addend;
    logic signed [28:0] sum;
    logic               multiply;
    logic               subtract;

    assign e_whole    = d[26:18] - (range_hg ? HG_INTERVAL : WIDE_INTERVAL);
    assign d_operand  = {d[26], d};
    assign e_operand  = {e_whole[8], e_whole, d[17:0]};
    assign k2_operand = {{4{k2[15]}}, k2, 8'd0};

    always_comb begin
        case (state)
            SUB_C1:          operand = {10'd0, c1, 2'b00};
            MUL_GAIN:        operand = {1'b0, gain};
            MUL_K3, MUL_D:   operand = d_operand;
            ADD_K2:          operand = k2_operand;
            MUL_E:           operand = e_operand;
            ADD_ONE:         operand = ONE;
            ADD_T1:          operand = range_hg ? HG_ROUND : WIDE_ROUND;
            default:         operand = '0;
        endcase
    end

    assign multiply = (state == MUL_GAIN) || (state == MUL_K3) || (state == MUL_E) || (state == MUL_D);
    // The multiplier's top bit carries the sign: its partial product is subtracted.
    assign subtract = (state == SUB_C1) || (multiply && bit_index == LAST_BIT);
    assign addend   = (multiply && !acc_low[0]) ? '0 : {operand[27], operand};
    assign sum      = acc_high + (subtract ? ~addend : addend) + 29'(subtract);

    // ------------------------------------------------------------------------
    // Clamp on T_lin
    // ------------------------------------------------------------------------
    logic signed [12:0] whole;
    logic               fraction;
    logic signed [12:0] low_bound;
    logic signed [12:0] high_bound;
    logic               below;
    logic               above;

    assign whole      = acc_high[18:6];
    assign fraction   = |{acc_high[5:0], acc_low};
    assign low_bound  = range_hg ? HG_LOW : WIDE_LOW;
    assign high_bound = range_hg ? HG_HIGH : WIDE_HIGH;
    assign below      = whole < low_bound;
    assign above      = (whole > high_bound) || (whole == high_bound && fraction);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Products are read from acc_high, the top of the 56-bit product, except
    // d, which is cut from both halves.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            acc_high      <= '0;
            acc_low       <= '0;
            bit_index     <= '0;
            d             <= '0;
            clamped       <= 1'b0;
            saturate_high <= 1'b0;
        end else if (abort) begin
            state     <= IDLE;
            bit_index <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        acc_high <= {11'd0, average};
                        state    <= SUB_C1;
                    end
                end
                SUB_C1, ADD_K2, ADD_ONE: begin
                    acc_low  <= sum[26:0];
                    acc_high <= '0;
                    case (state)
                        SUB_C1:  state <= MUL_GAIN;
                        ADD_K2:  state <= MUL_E;
                        default: state <= MUL_D;
                    endcase
                end
                MUL_GAIN, MUL_K3, MUL_E, MUL_D: begin
                    acc_high  <= {sum[28], sum[28:1]};
                    acc_low   <= {sum[0], acc_low[26:1]};
                    bit_index <= (bit_index == LAST_BIT) ? '0 : bit_index + 5'd1;
                    if (bit_index == LAST_BIT) begin
                        case (state)
                            MUL_GAIN: state <= CLAMP;
                            MUL_K3:   state <= ADD_K2;
                            MUL_E:    state <= ADD_ONE;
                            default:  state <= ADD_T1;
                        endcase
                    end
                end
                CLAMP: begin
                    clamped       <= below || above;
                    saturate_high <= above;
                    if (below || above) begin
                        state <= FINISH;
                    end else begin
                        d        <= {acc_high[14:0], acc_low[26:15]};
                        // k3 enters 11 places up, so k3 d lands in acc_high at 2^-32.
                        acc_low  <= {k3, 11'd0};
                        acc_high <= '0;
                        state    <= MUL_K3;
                    end
                end
                ADD_T1: begin
                    acc_high <= sum;
                    state    <= FINISH;
                end
                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    assign active       = (state != IDLE);
    assign done         = (state == FINISH) && !abort;
    assign out_of_range = clamped;
    assign word         = !clamped      ? acc_high[22:7] :
                          saturate_high ? 16'h7FFF : 16'h8000;

endmodule
