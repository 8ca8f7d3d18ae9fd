# Test input: the round-number corner with its bitline capacitance garbled.
[corner.tt]
vdd = 1.8
veff = 1.6
skew_ratio = 0.02
noise_mv = 0.5
wordline_ns = [-0.1, 0.1]
wordline_v = [0.0, 1.8]
cell_gate_v = [0.0, 0.6, 1.8]
cell_current_ua = [0.0, 0.0, 100.0]
bitline_ff = fifty
latch_tau_ns = 0.1
latch_ff = 30.0
high_node_pull = 0.1
develop_ns = 0.4
isolation_start_ns = 0.2
isolation_end_ns = 0.3
latch_sample_ns = 0.3
pass_vth = 0.7
[corner.tt.sensitivity]
mdown_saout = -1.0
mdown_saoutb = 1.0
mup_saout = -0.1
mup_saoutb = 0.1
[corner.tt.fingers]
mdown_saout = 2
mdown_saoutb = 2
mup_saout = 2
mup_saoutb = 2
[corner.tt.finger_sigma_mv]
mdown_saout = 3.0
mdown_saoutb = 3.0
mup_saout = 10.0
mup_saoutb = 10.0
