// The logic bench's own timing assumptions for the model, chosen so that a
// read lands about 3 ns after the edge and no access gives an unknown word.
// They are not the figures of any corner.
localparam real T_CLOCK_NS = 0.35;
localparam real T_DECODE_NS = 1.3;
localparam real T_WORDLINE_NS = 0.3;
localparam real T_SAE_NS = 0.8;
localparam real SLEW_BL_MV_NS = 500.0;
localparam real MUX_TRANSFER = 0.9;
localparam real OFFSET_MV = 40.0;
localparam real T_RESOLVE_NS = 0.3;
localparam real T_OUTPUT_NS = 0.35;
localparam real T_PRECHARGE_NS = 1.3;
localparam real T_RESTORE_NS = 0.9;
