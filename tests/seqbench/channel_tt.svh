// CHANNEL AT TT, 5 PF
// Transistor channel figures from signoff sim at tt (2026-12-23), extracted
// core. The model's own tt parameters are meant to replace these.
localparam real GAIN_MV_FC    = 83.0;
localparam real PEAKING_NS    = 24.6;
localparam real ENC_FC        = 0.0943;  // 588.7 e rms
localparam real INJ_FC_CODE   = 0.0359;
localparam real WALK_NS       = 10.1;    // 1.25 to 10 fC, threshold at 1 fC

// The disc bench gives no delay at tt. 2.5 ns lies within its 800 mV delays
// at the crossing corners (2.33 to 2.78 ns).
localparam real DISC_DELAY_NS = 2.5;
