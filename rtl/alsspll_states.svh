// Sequencer state encodings
//
// Include this file inside a module body. It declares localparams only and
// has no include guard, so every module that needs the encodings gets its
// own copy.

localparam logic [3:0] STATE_BIAS      = 4'd0;
localparam logic [3:0] STATE_REFERENCE = 4'd1;
localparam logic [3:0] STATE_SEARCH    = 4'd2;
localparam logic [3:0] STATE_CHECK     = 4'd3;
localparam logic [3:0] STATE_HELPER    = 4'd4;
localparam logic [3:0] STATE_HANDOVER  = 4'd5;
localparam logic [3:0] STATE_LOCKED    = 4'd6;
localparam logic [3:0] STATE_HOLD      = 4'd7;
localparam logic [3:0] STATE_OFF       = 4'd8;
localparam logic [3:0] STATE_FAIL      = 4'd9;
