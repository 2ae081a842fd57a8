# synthetic readings, not measured: V(T) = 0.520 V - 1.335 mV/K * T + 0.5 uV/K^2 * T^2
# V(70) = 0.520 - 0.09345 + 0.00245 = 0.429 V, so the chord is -1.300 mV/K (slope at 35 C)
# exact slope dV/dT = -1.335 mV/K + 2 * 0.5 uV/K^2 * T: -1.335 mV/K at 0 C, -1.265 mV/K at 70 C
t1_c = 0.0
v1 = 0.520
t2_c = 70.0
v2 = 0.429
k_v_per_k2 = 5e-7
