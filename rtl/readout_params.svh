// ============================================================================
// readout_params.svh   reset coefficients and commit windows
// ============================================================================
// Generated from the model at tt in 1 C steps by
//   MODEL_STEP_C=1 signoff sim signoff/montane_therm.toml model --corner tt --out RUN_DIR
//   python3 -m model.curvature RUN_DIR
// Do not edit; run the generator again.

// Curvature reset values, k2 in 2^-24 per C, k3 in 2^-30 per C^2
localparam logic signed [15:0] CURV_WIDE_K2_RESET = -16'sd4522;
localparam logic signed [15:0] CURV_WIDE_K3_RESET = -16'sd1437;
localparam logic signed [15:0] CURV_HG_K2_RESET   = -16'sd8992;
localparam logic signed [15:0] CURV_HG_K3_RESET   = 16'sd958;

// Commit windows, 12.4 unsigned, inclusive
localparam logic [15:0] WIDE_LO_MIN   = 16'd12799;
localparam logic [15:0] WIDE_LO_MAX   = 16'd14842;
localparam logic [15:0] WIDE_SPAN_MIN = 16'd8085;
localparam logic [15:0] WIDE_SPAN_MAX = 16'd8937;
localparam logic [15:0] HG_LO_MIN     = 16'd44401;
localparam logic [15:0] HG_LO_MAX     = 16'd48418;
localparam logic [15:0] HG_SPAN_MIN   = 16'd7949;
localparam logic [15:0] HG_SPAN_MAX   = 16'd8787;
