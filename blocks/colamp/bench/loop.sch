v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop gain of colamp by a Tian probe between out and fb, in the amplify and the reset phase} -600 -660 0 0 0.4 0.4 {}
T {The 1 TH inductor gives the summing node its DC path in the amplify phase
and is open at every frequency the sweep looks at.} 560 -340 0 0 0.25 0.25 {}
T {Tian probe} 580 -220 0 0 0.3 0.3 {}
T {The pixel is held in reset in both phases, so its gate has a DC level.
In the real reset phase it floats at the signal level.} -600 20 0 0 0.25 0.25 {}
C {colamp/colamp.sym} 300 -120 0 0 {name=xdut}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l2 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 300 -200 3 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 300 -40 0 0 {name=l7 lab=GND}
C {devices/capa.sym} 480 -130 0 0 {name=Cload
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/gnd.sym} 480 -100 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} 600 -130 0 0 {name=Vprobe value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/isource.sym} 700 -130 0 0 {name=Iprobe value="dc 0 ac 0"}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l12 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/ind.sym} 820 -130 0 0 {name=Lbig
m=1
value=1T
footprint=1206
device=inductor}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l14 sig_type=std_logic lab=xdut.x}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l15 sig_type=std_logic lab=fb}
C {devices/vsource.sym} -560 -260 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -560 -290 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -560 -230 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} -440 -260 0 0 {name=Vref value=1.35 savecurrent=false}
C {devices/lab_pin.sym} -440 -290 0 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -440 -230 0 0 {name=l19 lab=GND}
C {devices/vsource.sym} -320 -260 0 0 {name=Vrst value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} -320 -290 0 0 {name=l20 sig_type=std_logic lab=rst}
C {devices/gnd.sym} -320 -230 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} -560 -60 0 0 {name=Vpix value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -560 -90 0 0 {name=l22 sig_type=std_logic lab=vpix}
C {devices/gnd.sym} -560 -30 0 0 {name=l23 lab=GND}
C {devices/vsource.sym} -440 -60 0 0 {name=Vsel value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -440 -90 0 0 {name=l24 sig_type=std_logic lab=sel}
C {devices/gnd.sym} -440 -30 0 0 {name=l25 lab=GND}
C {devices/vsource.sym} -320 -60 0 0 {name=Vrstn value=0 savecurrent=false}
C {devices/lab_pin.sym} -320 -90 0 0 {name=l26 sig_type=std_logic lab=rst_n}
C {devices/gnd.sym} -320 -30 0 0 {name=l27 lab=GND}
C {devices/isource.sym} -200 -60 0 0 {name=Ibias value=4u}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l28 sig_type=std_logic lab=vpix}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l29 sig_type=std_logic lab=bias}
C {pixel3t/pixel3t.sym} 0 160 0 0 {name=xpix}
C {devices/lab_pin.sym} -100 140 0 0 {name=l30 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} -100 180 0 0 {name=l31 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 0 80 3 1 {name=l32 sig_type=std_logic lab=vpix}
C {devices/gnd.sym} 0 240 0 0 {name=l33 lab=GND}
C {devices/lab_pin.sym} 100 160 0 1 {name=l34 sig_type=std_logic lab=in}
C {pixel3t/column_load.sym} 260 320 0 0 {name=xload}
C {devices/lab_pin.sym} 260 240 3 1 {name=l35 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 160 320 0 0 {name=l36 sig_type=std_logic lab=bias}
C {devices/gnd.sym} 260 400 0 0 {name=l37 lab=GND}
C {devices/capa.sym} 400 230 0 0 {name=Ccol
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 200 0 1 {name=l38 sig_type=std_logic lab=in}
C {devices/gnd.sym} 400 260 0 0 {name=l39 lab=GND}
C {devices/code_shown.sym} -600 -560 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8"}
C {devices/code_shown.sym} 1100 -700 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
* the offset limit from limits.spice; a deck without it is void
let limit_mv = 0
let limit_mv = offset_limit_mv
if limit_mv le 0
  echo error: no offset_limit_mv from limits.spice
end
set level = 0

* amplify phase, then reset phase
foreach phase amp reset
  alter vrst dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  op
  let supply = v(vdd)
  set high = $&supply
  let offset_mv = 1e3*(v(out) - v(vref))
  echo op_\{$phase\}_mv = $&offset_mv
  if abs(offset_mv) > limit_mv
    echo error: out - vref is $&offset_mv mV at the operating point of the $phase phase
  end

  * voltage injection
  ac dec 100 1k 1g
  let tv = -v(out)/v(fb)
  set voltage_run = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 100 1k 1g
  let ti = -1/i(vprobe) - 1

  * Tian's combination
  * Vprobe has its + side on fb and Iprobe feeds out, which fixes the signs of tv and ti.
  let tv = \{$voltage_run\}.tv
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)

  * first unity-gain crossing, interpolated on log f
  let gain = mag(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let freq = real(frequency)
  let points = length(freq)
  let ugf = 0
  if gain[0] <= 1
    echo error: loop gain is below 1 at the start of the sweep in the $phase phase
  else
    let k = 1
    while k < points
      if gain[k] <= 1
        let w = ln(gain[k-1])/(ln(gain[k-1]) - ln(gain[k]))
        let ugf = exp(ln(freq[k-1]) + w*(ln(freq[k]) - ln(freq[k-1])))
        let pm = 180 + phase_deg[k-1] + w*(phase_deg[k] - phase_deg[k-1])
        break
      end
      let k = k + 1
    end
    if ugf = 0
      echo error: loop gain never falls to 1 in the $phase phase
    end
  end
  if ugf > 0
    let ugf_mhz = ugf/1e6
    echo pm_\{$phase\}_deg = $&pm
    echo ugf_\{$phase\}_mhz = $&ugf_mhz
  end
  set level = $high
end
.endc
"}
C {devices/code_shown.sym} -600 -480 0 0 {name=LIMITS only_toplevel=true
format="tcleval( @value )"
value=".include [xschem get current_dirname]/limits.spice"}
