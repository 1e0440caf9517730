# Known-answer cases for the osc figures. Each is synthesised into a waveform file by the test.
# Envelopes rise as 1 - exp(-t/tau) from the enable edge, so the 10% settling time is tau ln 10.

[[case]]
name = "quadrature at code 0"
fo_khz = 320.0
amp_lp_mv = 200.0
amp_bp_mv = 200.0
lead_deg = 90.0
hd3_pct = 1.0
tau_us = 10.0
idd_ua = 300.0
vctl_v = 1.0

[[case]]
name = "bandpass lagging"
fo_khz = 697.0
amp_lp_mv = 180.0
amp_bp_mv = 220.0
lead_deg = -90.0
hd3_pct = 0.3
tau_us = 5.0
idd_ua = 420.0
vctl_v = 0.8

[[case]]
name = "lowpass larger"
fo_khz = 500.0
amp_lp_mv = 220.0
amp_bp_mv = 180.0
lead_deg = 88.5
hd3_pct = 2.0
tau_us = 20.0
idd_ua = 350.0
vctl_v = 1.3
