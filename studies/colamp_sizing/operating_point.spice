* colamp operating point at tt, 27 C, reset phase: the figures behind the hand calculation
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/colamp.spice

vdd vdd 0 1.8
vref vref 0 1.35
vin in 0 0.85
vrst rst 0 1.8
xdut in out out vref rst vdd 0 colamp

* unit capacitor on its own
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

.control
set num_threads=1
op

* input pair, tail and recycling mirror
let gm_a = @m.xdut.xota.xm2a.msky130_fd_pr__nfet_01v8[gm]
let gm_b = @m.xdut.xota.xm2b.msky130_fd_pr__nfet_01v8[gm]
let id_a = @m.xdut.xota.xm2a.msky130_fd_pr__nfet_01v8[id]
let id_b = @m.xdut.xota.xm2b.msky130_fd_pr__nfet_01v8[id]
let cgg_in = @m.xdut.xota.xm2a.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xota.xm2b.msky130_fd_pr__nfet_01v8[cgg]
let i_tail = @m.xdut.xota.xm0.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let k_eff = @m.xdut.xota.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xota.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_ota = gm_a + k_eff * gm_b
let idd = -i(vdd)
print gm_a gm_b id_a id_b cgg_in i_tail i_ref k_eff gm_ota idd

* unit capacitance at 1 MHz
ac lin 1 1meg 1meg
let c_unit = -imag(i(vunit)) / (2 * pi * 1meg)
print c_unit
.endc
.end
