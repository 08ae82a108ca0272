// Model parameters typed in for the model tests, close to the typical corner
localparam real T_CLOCK_NS = 0.3;
localparam real T_DECODE_NS = 0.9;
localparam real T_WORDLINE_NS = 0.2;
localparam real T_SAE_NS = 0.7;
localparam real SLEW_BL_MV_NS = 600.0;
localparam real MUX_TRANSFER = 0.9;
localparam real OFFSET_MV = 40.0;
localparam real T_RESOLVE_NS = 0.15;
localparam real T_OUTPUT_NS = 0.15;
localparam real T_PRECHARGE_NS = 0.9;
localparam real T_RESTORE_NS = 0.4;
