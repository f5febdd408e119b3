sampler_sfdr
* supplies
VVDD vdd 0 {vdd}
VVREF vref 0 {vref}

* track pulse, 16.67 ns of every 100 ns frame
VTRACK track 0 PULSE(0 {vdd} 100n 100p 100p 16.567n 100n)

* differential input, bin 31 of 64 at 10 MS/s
VSRCP srcp 0 SIN(0.45 0.45 4.84375meg 0 0 0)
VSRCN srcn 0 SIN(0.45 0.45 4.84375meg 0 0 180)
RSRCP srcp inp 100
RSRCN srcn inn 100

* switches under test
XSWP inp outp track vdd 0 sar_bootstrap_switch
XSWN inn outn track vdd 0 sar_bootstrap_switch

* arrays with every bottom plate at VREF, and the comparator inputs
XCDACP outp lsbp vref vref vref vref vref vref vref vref vref track vref vdd 0 sar_cdac
XCDACN outn lsbn vref vref vref vref vref vref vref vref vref track vref vdd 0 sar_cdac

* comparator in reset, as while tracking
VCLKC clkc 0 0
XCOMP outp outn clkc compp compn vdd 0 sar_comparator

* settling switch
* A square wave between 0 and 0.9 V changes level in every hold period, so each
* track starts with a full-scale step on the top plate.
VSRCS srcs 0 PULSE(0 0.9 150n 1n 1n 98n 200n)
RSRCS srcs ins 100
XSWS ins outs track vdd 0 sar_bootstrap_switch
XCDACS outs lsbs vref vref vref vref vref vref vref vref vref track vref vdd 0 sar_cdac
VREFS refs_source 0 0.45
RREFS refs_source refs 100
XCOMPS outs refs clkc comps compsn vdd 0 sar_comparator

.options method=gear reltol=1e-4

.control
set num_threads=1
save vdd track outp outn outs srcs
save xswp.gate xswp.boost xswp.bottom xswp.pgate xswp.discharge xswp.trackb inp
save xswn.gate xswn.boost xswn.bottom xswn.pgate xswn.discharge xswn.trackb inn
save xsws.gate xsws.boost xsws.bottom xsws.pgate xsws.discharge xsws.trackb ins

* power up from empty boost capacitors
* The operating point is skipped (uic), so every node starts at 0 V and the boost
* capacitors charge only during the first 100 ns with TRACK low.
* A 0.8 ns step moved SFDR by at most 0.13 dB against 50 ps at every corner, in
* about a seventh of the time. ngspice restarts after each TRACK edge at a tenth
* of the step before it, so the worst terminal voltages move by up to 11 mV,
* about as much as between 50 ps and 20 ps.
tran 20p 6.7u 0 800p uic

* record for the post script
set wr_singlescale
set wr_vecnames
wrdata sampler_sfdr.txt v(track) v(outp) v(outn)

* settling at the end of frames 63 (rising step) and 64 (falling step)
let settle = v(outs) - v(srcs)
meas tran track_error_up_v find settle at=6416.6n
meas tran track_error_down_v find settle at=6516.6n
let track_error_mv = 1000 * abs(track_error_up_v)
if abs(track_error_down_v) > abs(track_error_up_v)
  let track_error_mv = 1000 * abs(track_error_down_v)
end
echo "track_error_mv = $&track_error_mv"

* terminal voltages of every switch device
* One line per device and switch, worst gate-source, gate-drain and
* drain-source voltage over the run, for the post script.
foreach side p n s
  let vin = v(in{$side})
  let vout = v(out{$side})
  let gate = v(xsw{$side}.gate)
  let boost = v(xsw{$side}.boost)
  let bottom = v(xsw{$side}.bottom)
  let pgate = v(xsw{$side}.pgate)
  let discharge = v(xsw{$side}.discharge)
  let trackb = v(xsw{$side}.trackb)
  let supply = v(vdd)
  let trk = v(track)
  let gs = vecmax(abs(trk - supply))
  let gd = vecmax(abs(trk - trackb))
  let ds = vecmax(abs(trackb - supply))
  echo "device_stress $side xminvp $&gs $&gd $&ds"
  let gs = vecmax(abs(trk))
  let gd = vecmax(abs(trk - trackb))
  let ds = vecmax(abs(trackb))
  echo "device_stress $side xminvn $&gs $&gd $&ds"
  let gs = vecmax(abs(gate - vout))
  let gd = vecmax(abs(gate - vin))
  let ds = vecmax(abs(vin - vout))
  echo "device_stress $side xmsample $&gs $&gd $&ds"
  let gs = vecmax(abs(gate - supply))
  let gd = vecmax(abs(gate - boost))
  let ds = vecmax(abs(boost - supply))
  echo "device_stress $side xmcharge $&gs $&gd $&ds"
  let gs = vecmax(abs(trackb))
  let gd = vecmax(abs(trackb - bottom))
  let ds = vecmax(abs(bottom))
  echo "device_stress $side xmreset $&gs $&gd $&ds"
  let gs = vecmax(abs(gate - vin))
  let gd = vecmax(abs(gate - bottom))
  let ds = vecmax(abs(bottom - vin))
  echo "device_stress $side xminput $&gs $&gd $&ds"
  let gs = vecmax(abs(trk - bottom))
  let gd = vecmax(abs(trk - vin))
  let ds = vecmax(abs(vin - bottom))
  echo "device_stress $side xminstart $&gs $&gd $&ds"
  let gs = vecmax(abs(pgate - boost))
  let gd = vecmax(abs(pgate - gate))
  let ds = vecmax(abs(gate - boost))
  echo "device_stress $side xmtop $&gs $&gd $&ds"
  let gs = vecmax(abs(trk - supply))
  let gd = vecmax(abs(trk - pgate))
  let ds = vecmax(abs(pgate - supply))
  echo "device_stress $side xmpoff $&gs $&gd $&ds"
  let gs = vecmax(abs(trk - bottom))
  let gd = vecmax(abs(trk - pgate))
  let ds = vecmax(abs(pgate - bottom))
  echo "device_stress $side xmpon $&gs $&gd $&ds"
  let gs = vecmax(abs(gate - bottom))
  let gd = vecmax(abs(gate - pgate))
  let ds = vecmax(abs(pgate - bottom))
  echo "device_stress $side xmphold $&gs $&gd $&ds"
  let gs = vecmax(abs(supply - discharge))
  let gd = vecmax(abs(supply - gate))
  let ds = vecmax(abs(gate - discharge))
  echo "device_stress $side xmcascode $&gs $&gd $&ds"
  let gs = vecmax(abs(trackb))
  let gd = vecmax(abs(trackb - discharge))
  let ds = vecmax(abs(discharge))
  echo "device_stress $side xmdown $&gs $&gd $&ds"
end

* boosted gate over the input at the end of a track, both polarities
let boost_p = v(xswp.gate) - v(inp)
let boost_n = v(xswn.gate) - v(inn)
meas tran boost_p_v find boost_p at=6416.6n
meas tran boost_n_v find boost_n at=6416.6n
.endc
.end
