* noise -- input-referred noise 0.5 to 2 kHz in mK rms, from .noise at codes 0 and 63
* The noise is referred to the tone source in series with SENS_S and divided by the
* sensor-only ST at the corner temperature (dV/dT of SENSE less r_sense x dI/dT of the
* sensor current). Default solver: KLU breaks .noise.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vtone sens_s 0 dc 0 ac 1
Vref  sens_ref 0 0
.include benches/sensor_st.inc

.control
setplot const
let noise_worst = 0

* CODE 0
* the integrated plot is current after noise; plot names shift with the analyses before
noise v(out) vtone dec 50 500 2000
let mk = 1000*inoise_total/st_sensor
echo "noise_code0_mk = $&mk"
if mk > noise_worst
  let noise_worst = mk
end

* CODE 63
alterparam code = 63
reset
noise v(out) vtone dec 50 500 2000
let mk = 1000*inoise_total/st_sensor
echo "noise_code63_mk = $&mk"
if mk > noise_worst
  let noise_worst = mk
end
echo "noise_mk = $&noise_worst"

* SPECTRA FOR THE DATASHEET PLOT
* noise_codeN.txt in the run folder: input-referred density in mK/rtHz, 10 Hz to 100 kHz;
* the spectrum plot is the one before the integrated plot
set wr_singlescale
set wr_vecnames
noise v(out) vtone dec 10 10 100k
setplot previous
let density_mk = 1000*inoise_spectrum/st_sensor
wrdata noise_code63.txt density_mk
alterparam code = 0
reset
noise v(out) vtone dec 10 10 100k
setplot previous
let density_mk = 1000*inoise_spectrum/st_sensor
wrdata noise_code0.txt density_mk
.endc
.end
