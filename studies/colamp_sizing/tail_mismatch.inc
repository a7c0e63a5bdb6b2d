* colamp in reset with the tail's Monte Carlo and its Pelgrom hand calculation, for the tail_mismatch decks
.include ../../build/netlist/colamp.spice

vvdd vdd 0 1.8
vref vref 0 1.35
vrst rst 0 1.8
vin in 0 0.85
xdut in out out vref rst vdd 0 colamp

.control
set num_threads=1

* Monte Carlo, one seed a sample
let samples = 100
let tail = vector(samples)
let reference = vector(samples)
let sample = 0
while sample lt samples
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
  let const.tail[sample] = @m.xdut.xota.xm0.msky130_fd_pr__nfet_01v8[id]
  let const.reference[sample] = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
  let sample = sample + 1
end
let tail_mean_ua = mean(tail) * 1e6
let tail_sigma_mc_pct = sqrt(mean((tail - mean(tail))^2) * samples / (samples - 1)) / mean(tail) * 100
let reference_sigma_mc_pct = sqrt(mean((reference - mean(reference))^2) * samples / (samples - 1)) / mean(reference) * 100

print tail_mean_ua tail_sigma_mc_pct reference_sigma_mc_pct

* nominal operating point
alterparam mismatch_factor=0
reset
op

* Pelgrom hand calculation
* Threshold sigma is A/sqrt(W L m) with the kit's constants (sw_mm_vth0_*, in V um) and, for the
* nfet, its size factor. The loop turns the pair's and the mirror's errors into current through
* R + 1/gm2 - 1/gm1, and the tail copies MB1 at the same gm/ID. MB2 and M0 are units of MB1's size.
let a_nfet = 3.356e-3
let a_pfet = 5.856e-3
let w1 = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[w] * 1e6
let l1 = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[l] * 1e6
let size_factor = (0.008 * 8 / l1 + 0.992) * (0.035 * 7 / w1 + 0.965) * (0.001 * 56 / (w1 * l1) + 0.999)
let sigma_mb1 = a_nfet * size_factor / sqrt(w1 * l1 * @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[m])
let sigma_mb2 = a_nfet * size_factor / sqrt(w1 * l1 * @m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8[m])
let sigma_m0 = a_nfet * size_factor / sqrt(w1 * l1 * @m.xdut.xota.xm0.msky130_fd_pr__nfet_01v8[m])
let wp = @m.xdut.xbias.xmb3.msky130_fd_pr__pfet_01v8[w] * 1e6
let lp = @m.xdut.xbias.xmb3.msky130_fd_pr__pfet_01v8[l] * 1e6
let sigma_pmos_pair = a_pfet * sqrt(2 / (wp * lp))

let i1 = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let g1 = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[gm]
let g2 = @m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8[gm]
let gp_over_id = @m.xdut.xbias.xmb3.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.xbias.xmb3.msky130_fd_pr__pfet_01v8[id]
let reff = v(xdut.xbias.rs) / @m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8[id] + 1 / g2 - 1 / g1

* relative tail error per volt of each threshold, and per unit of mirror error
let from_mb1 = g1 / i1 + 1 / (i1 * reff)
let from_mb2 = 1 / (i1 * reff)
let from_m0 = g1 / i1
let from_mirror = 1 + 1 / (g1 * reff)
let tail_sigma_pelgrom_pct = 100 * sqrt((from_mb1 * sigma_mb1)^2 + (from_mb2 * sigma_mb2)^2 + (from_m0 * sigma_m0)^2 + (from_mirror * abs(gp_over_id) * sigma_pmos_pair)^2)
let gm_over_id_mb1 = g1 / i1
let gm_over_id_pmos = abs(gp_over_id)
let resistor_mv = v(xdut.xbias.rs) * 1e3
print gm_over_id_mb1 gm_over_id_pmos resistor_mv tail_sigma_pelgrom_pct
.endc
