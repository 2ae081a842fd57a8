# synthetic faulty insertions, not measured, on a 1.8 V supply; each replaces one
# field of a good sensor's reading at one temperature

# open SENSE line: the mirror output pulls it to its compliance, the buffer follows
[open_sense]
field = "v_out"
value = 1.62

# SENSE line shorted to the tile ground: V(OUT) sits on REFO within the buffer's offset
[shorted_sense]
field = "v_out"
value = 0.006

# open SENS_REF line: the sub-nA pull-up on the bus takes REFO near VDD while SEL = 0
[open_sens_ref]
field = "v_refo"
value = 1.74
