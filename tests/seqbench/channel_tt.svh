// CHANNEL AT TT, 5 PF
// The channel model's tt figures from its model bench (signoff sim
// signoff/ketfe.toml model --corner tt, 2026-12-23, extracted core). The walk
// is the transistor channel's own from the walk bench at tt, because the
// model bench does not print one.
localparam real GAIN_MV_FC    = 81.75;
localparam real PEAKING_NS    = 23.81;
localparam real ENC_FC        = 0.0932;  // 581.5 e rms
localparam real INJ_FC_CODE   = 0.0359;
localparam real WALK_NS       = 10.1;    // 1.25 to 10 fC, threshold at 1 fC
localparam real DISC_DELAY_NS = 2.544;   // at 800 mV of overdrive
