# synthetic readings, not measured: V(T) = 0.520 V - 1.30 mV/K * T, k = 0
# the chamber reports 70.0 C but the die sits at 70.1 C: V(70.1) = 0.520 - 0.09113 = 0.42887 V
t1_c = 0.0
v1 = 0.520
t2_c = 70.0
t2_true_c = 70.1
v2 = 0.42887
