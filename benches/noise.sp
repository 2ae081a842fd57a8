* noise -- input-referred noise 0.5 to 2 kHz in mK rms, from .noise, each sensor at codes 0 and 63
* Each sensor in turn is selected; the noise at OUT is referred to its tone source in
* series with its source and divided by its sensor-only ST at the corner temperature (dV/dT
* of the sense voltage less r_sense x dI/dT of its current). The unselected sensors, their
* lines and the mux are in the circuit and add their noise. The worst sensor is printed
* under the row's name. Default solver: KLU breaks .noise.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott
.include benches/sensor_st.inc

.control
setplot const
let noise_worst = 0
let level = 0
let st_now = 0

foreach s 0 1 2 3
  * SELECT SENSOR
  let level = supply*floor($s/2)
  alter vss1 dc = $&level
  let level = supply*($s - 2*floor($s/2))
  alter vss0 dc = $&level
  let st_now = st_sensor{$s}

  * CODES 0 AND 63
  * the integrated plot is current after noise; plot names shift with the analyses before
  foreach code 0 63
    let level = supply*floor($code/63)
    foreach bit 0 1 2 3 4 5
      alter vd{$bit} dc = $&level
    end
    noise v(out) vtone{$s} dec 50 500 2000
    let mk = 1000*inoise_total/st_now
    echo noise{$s}_code{$code}_mk = $&mk
    if mk > noise_worst
      let noise_worst = mk
    end
  end
end
echo "noise_mk = $&noise_worst"

* SPECTRA FOR THE DATASHEET PLOT
* noise_codeN.txt in the run folder, sensor 0: input-referred density in mK/rtHz, 10 Hz to
* 100 kHz; the spectrum plot is the one before the integrated plot
alter vss1 dc = 0
alter vss0 dc = 0
let st_now = st_sensor0
set wr_singlescale
set wr_vecnames
foreach code 63 0
  let level = supply*floor($code/63)
  foreach bit 0 1 2 3 4 5
    alter vd{$bit} dc = $&level
  end
  noise v(out) vtone0 dec 10 10 100k
  setplot previous
  let density_mk = 1000*inoise_spectrum/st_now
  wrdata noise_code{$code}.txt density_mk
end
.endc
.end
