# synthetic readings, not measured: sensor i reads V(OUT) - V(REFO) = v0 - ST * T, k = 0,
# with SEL = 0 and SS = i; REFO follows each tile's ground, a few mV off the read-out
# ground and up to 2 mV higher when hot, so V(OUT) alone gives the wrong chord
t1_c = 0.0
t2_c = 70.0

# sensor 0: 0.380 - 1.05 mV/K * 70 K = 0.3065 V; tile ground +4 mV, +5 mV
[[sensor]]
st_mv_per_k = 1.05
v_out = [0.384, 0.3115]
v_refo = [0.004, 0.005]

# sensor 1: 0.395 - 1.20 mV/K * 70 K = 0.311 V; tile ground -3 mV, -2 mV
[[sensor]]
st_mv_per_k = 1.20
v_out = [0.392, 0.309]
v_refo = [-0.003, -0.002]

# sensor 2: 0.410 - 1.40 mV/K * 70 K = 0.312 V; tile ground +12 mV, +13 mV
[[sensor]]
st_mv_per_k = 1.40
v_out = [0.422, 0.325]
v_refo = [0.012, 0.013]

# sensor 3: 0.430 - 1.60 mV/K * 70 K = 0.318 V; tile ground +20 mV, +22 mV
[[sensor]]
st_mv_per_k = 1.60
v_out = [0.450, 0.340]
v_refo = [0.020, 0.022]
