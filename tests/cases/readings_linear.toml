# synthetic readings, not measured: V(T) = 0.520 V - 1.30 mV/K * T, k = 0
# V(OUT) - V(SENS_REF) with SEL = 0; V(70) = 0.520 - 0.091 = 0.429 V
t1_c = 0.0
v1 = 0.520
t2_c = 70.0
v2 = 0.429
