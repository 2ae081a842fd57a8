# synthetic readings, not measured: sensor V(T) = 0.520 V - 1.30 mV/K * T, k = 0
# tile ground sits 5 mV above the read-out ground at 0 C and 6 mV at 70 C
# (1 mV more supply drop when hot); SENS_REF follows the tile ground
t1_c = 0.0
v_out1 = 0.525
v_sens_ref1 = 0.005
t2_c = 70.0
v_out2 = 0.435
v_sens_ref2 = 0.006
