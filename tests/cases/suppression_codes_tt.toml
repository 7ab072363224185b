# Typical-corner codes of lane/lane_tt_codes.toml under [tt], in the layout of
# the model's codes file. The suppression tests and hand runs of the
# suppression bench read them.
[tt.bench]
victim_seed = 0x7F
aggressor_seed = 0x2545F491
clock_delay_ps = 185
aggressor_delay_ps = 0
tx_latency_ps = 230

[tt.ctle]
peak = 3

[tt.canceller]
delay = 94
taps = [-5, -7, 14]

[tt.summation]
victim = 18
canceller = 18

[tt.dfe]
h1 = 7
trim = [0, 0, 0, 0]

[tt.monitor]
threshold = 70
trim = 0
delay = 64
