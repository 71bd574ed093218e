Replica mirror mismatch probe

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.temp 27
.param vdrain=0.8

* MIRROR CELL
* The kit's mult does not multiply the device. It only divides the mismatch term of the
* threshold by sqrt(mult), so the nominal copy passes a huge value to switch mismatch off.
* M1 has four 10 um fingers, which keep it in the same model bin whether ngspice bins on the
* total or the finger width. Eight 5 um fingers would sit on a bin edge.
.subckt mirror drain mismatch_mult=1
Iref 0 gate 10u
Xreplica gate gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult={mismatch_mult}
Vsense drain sink 0
Xm1 sink gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 mult={mismatch_mult}
.ends

* TEN SAMPLES
.subckt bank drain
X0 drain mirror
X1 drain mirror
X2 drain mirror
X3 drain mirror
X4 drain mirror
X5 drain mirror
X6 drain mirror
X7 drain mirror
X8 drain mirror
X9 drain mirror
.ends

* SAMPLES
* Each kit instance draws its own threshold offset, so every cell is an independent sample.
Vdrain drain 0 {vdrain}
Xb0 drain bank
Xb1 drain bank
Xb2 drain bank
Xb3 drain bank
Xb4 drain bank
Xb5 drain bank
Xb6 drain bank
Xb7 drain bank
Xb8 drain bank
Xb9 drain bank
Xb10 drain bank
Xb11 drain bank
Xb12 drain bank
Xb13 drain bank
Xb14 drain bank
Xb15 drain bank
Xb16 drain bank
Xb17 drain bank
Xb18 drain bank
Xb19 drain bank

* NOMINAL
Xnominal drain mirror mismatch_mult=1e12

.control
set num_threads=1
op

* GATHER SAMPLES
let count = 200
let vgs = vector(count)
let vth = vector(count)
let current = vector(count)
let k = 0
let bank = 0
dowhile bank < 20
  let cell = 0
  dowhile cell < 10
    let vgs[k] = v(xb{$&bank}.x{$&cell}.gate)
    let vth[k] = @m.xb{$&bank}.x{$&cell}.xreplica.msky130_fd_pr__nfet_01v8[vth]
    let current[k] = i(v.xb{$&bank}.x{$&cell}.vsense)
    let k = k + 1
    let cell = cell + 1
  end
  let bank = bank + 1
end

* STATISTICS
let correction = count / (count - 1)
let replica_vgs_mean_mv = 1e3 * mean(vgs)
let replica_vgs_sigma_mv = 1e3 * sqrt(correction * mean((vgs - mean(vgs))^2))
let replica_vth_sigma_mv = 1e3 * sqrt(correction * mean((vth - mean(vth))^2))
let m1_current_mean_ma = 1e3 * mean(current)
let m1_current_sigma_ma = 1e3 * sqrt(correction * mean((current - mean(current))^2))
let m1_current_sigma_pct = 100 * m1_current_sigma_ma / m1_current_mean_ma
let m1_current_max_ma = 1e3 * vecmax(current)
let m1_current_min_ma = 1e3 * vecmin(current)
let pair_rise_independent_ma = 2.5 * sqrt(2) * m1_current_sigma_ma
let pair_rise_correlated_ma = 2.5 * 2 * m1_current_sigma_ma

* NOMINAL
let replica_vgs_nominal_mv = 1e3 * v(xnominal.gate)
let m1_current_nominal_ma = 1e3 * i(v.xnominal.vsense)
let m1_gm_over_id_nominal = @m.xnominal.xm1.msky130_fd_pr__nfet_01v8[gm] / i(v.xnominal.vsense)

print count
print replica_vgs_nominal_mv replica_vgs_mean_mv replica_vgs_sigma_mv replica_vth_sigma_mv
print m1_current_nominal_ma m1_gm_over_id_nominal
print m1_current_mean_ma m1_current_sigma_ma m1_current_sigma_pct m1_current_min_ma m1_current_max_ma
print pair_rise_independent_ma pair_rise_correlated_ma
.endc

.end
