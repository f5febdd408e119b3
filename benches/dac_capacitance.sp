dac_capacitance
.include $ROOT/spice/sar_analog.spice

* The top plates and the bridge nodes float while the switches are open, so
* the operating point of the AC step has no DC path there. With the comparator's
* tail bias it failed at tt. 1 TOhm from every node to ground gives them one;
* it draws under 1 pA, which moves a plate's 700 fC by about 1e-7 in 50 ns.
.options rshunt=1e12

* supplies
VVDD vdd 0 {vdd}
VVREF vref 0 {vref}

* inputs through 100 Ohm
* P tracks 0.9 V so that the top plate stays above ground with every P
* capacitor switched down.
VINP sinp 0 0.9
VINN sinn 0 0.45
RINP sinp vinp 100
RINN sinn vinn 100

* Logic commands through 200 Ohm with 100 ps edges. The P-side commands fall
* at 280 ns (comparator resetting) and again at 420 ns (comparator clock high).
VTRACK strack 0 pwl(0 0 100n 0 100.1n {vdd} 260n {vdd} 260.1n 0 340n 0 340.1n {vdd} 400n {vdd} 400.1n 0)
VCOMPCLK scompclk 0 pwl(0 0 410n 0 410.1n {vdd})
VDACP sdacp 0 pwl(0 {vdd} 280n {vdd} 280.1n 0 330n 0 330.1n {vdd} 420n {vdd} 420.1n 0)
VDACN sdacn 0 {vdd}
RTRACK strack track 200
RCOMPCLK scompclk compclk 200
RDACP sdacp dacp 200
RDACN sdacn dacn 200

* converter analog core
XA vinp vinn vref vdd 0 track compclk outp outn
+ dacp dacp dacp dacp dacp dacp dacp dacp dacp
+ dacn dacn dacn dacn dacn dacn dacn dacn dacn sar_analog
COUTP outp 0 2f
COUTN outn 0 2f

* reference array for the switched capacitance
* Every switched bottom plate is driven together with 1 V at 1 MHz while the
* top is held at AC ground, so the top current gives their capacitance.
VREFTOP reftop 0 0.45
VREFBOT refbot vref dc 0 ac 1
RREFLSB reflsb vref 1G
XREF reftop reflsb refbot refbot refbot refbot refbot refbot refbot refbot refbot 0 vref vdd 0 sar_cdac

.control
set num_threads=1
ac lin 1 1meg 1meg
let switched_cap = mag(i(vreftop)) / (2 * pi * 1e6)
set numdgt = 12
set switched = $&switched_cap

* switch every P capacitor down in both comparator phases
tran 20p 470n
meas tran vref_level find v(vref) at=10n
meas tran top_reset_before find v(xa.topp) at=275n
meas tran top_reset_after find v(xa.topp) at=325n
meas tran top_eval_before find v(xa.topp) at=415n
meas tran top_eval_after find v(xa.topp) at=465n

* charge balance on the floating top plate
let switched_cap = $switched
let sampled_reset = switched_cap * vref_level / (top_reset_before - top_reset_after)
let sampled_eval = switched_cap * vref_level / (top_eval_before - top_eval_after)
let array_cap = switched_cap * 512 / 511
let alpha_reset = array_cap / sampled_reset
let alpha_eval = array_cap / sampled_eval
let alpha = alpha_reset
let cpar = sampled_reset - array_cap
if alpha_eval < alpha_reset
  let alpha = alpha_eval
  let cpar = sampled_eval - array_cap
end
let sampled_ff = sampled_reset * 1e15
let cpar_ff = cpar * 1e15
let full_scale_vpp = 2 * vref_level * alpha
echo "sampled_ff = $&sampled_ff"
echo "cpar_ff = $&cpar_ff"
echo "alpha = $&alpha"
echo "alpha_reset = $&alpha_reset"
echo "alpha_eval = $&alpha_eval"
echo "full_scale_vpp = $&full_scale_vpp"
.endc
.end
