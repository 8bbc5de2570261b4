* lfwake receiver
.subckt lfwake vdd vss rfin vcm trim0 trim1 trim2 trim3 trim4 wake
xreference vdd vss iref_dac iref_det iref_cmp iref_grd iref_vcm iref_lim ptat_reference
xdac vdd vss iref_dac ibias trim0 trim1 trim2 trim3 trim4 trim_dac
xdetector vdd vss rfin vcm iref_det env thr envelope_detector
xfilter vdd vss env filt ibias gmc_lowpass
xcomparator vdd vss filt thr iref_cmp data hysteresis_comparator
xguard vdd vss iref_grd data wake wake_guard
xlimiter vdd vss rfin vcm iref_lim field_limiter
xvcm vdd vss iref_vcm vcm vcm_bias

* estimated wire loads between blocks
cwire_env env vss 5f
cwire_thr thr vss 8f
cwire_filt filt vss 5f
cwire_ibias ibias vss 3f
cwire_dac iref_dac vss 3f
cwire_det iref_det vss 3f
cwire_cmp iref_cmp vss 5f
cwire_grd iref_grd vss 5f
cwire_vcm iref_vcm vss 5f
cwire_lim iref_lim vss 5f
cwire_data data vss 3f
.ends lfwake
