* comparator_bias

* supply
* VDD rises in 1 us, faster than the core supply is expected to rise. A fast
* ramp is the hard case, because the reservoir capacitor holds VBP near VDD
* until the resistor pulls it down, while a slow ramp lets VBP follow VDD.
* The settling time is counted from the end of the ramp.
VDD vdd 0 PWL(0 0 1u {vdd})

* comparator clock in fast mode for six frames from 3998.4 ns
* Each 99.96 ns frame evaluates in the low half of cycles 2 to 11, as in the
* converter. The window switches only while the raw clock is low.
VRAW raw 0 PULSE(0 1 4.165n 100p 100p 4.065n 8.33n)
VWIN window 0 PWL(0 1 0.3n 1 0.4n 0 17n 0 17.1n 1 99.96n 1) r=0
VRUN burst 0 PWL(0 0 3999.4n 0 3999.5n 1 4598.5n 1 4598.6n 0)
BCLK clkc 0 V = v(raw) * v(window) * v(burst) * v(vdd)

* input common mode of a conversion, D9 to D0, then tracking at 0.45 V
* The profile reaches the comparator only during the burst, so the idle spells
* see a steady input as in tracking.
VPROFILE profile 0 PWL(0 0.45 17.66n 0.45 17.76n 0.23 25.99n 0.23 26.09n 0.12 34.32n 0.12 34.42n 0.07
+ 42.65n 0.07 42.75n 0.04 50.98n 0.04 51.08n 0.027 59.31n 0.027 59.41n 0.02 67.64n 0.02 67.74n 0.017
+ 75.97n 0.017 76.07n 0.015 84.30n 0.015 84.40n 0.014 92.63n 0.014 92.73n 0.45 99.96n 0.45) r=0
BCM cm 0 V = 0.45 + v(burst) * (v(profile) - 0.45)

* differential input of +1 and -1 mV in turn, stepped in the reset phase
VDP srcp cm PULSE(-0.5m 0.5m 1n 100p 100p 8.23n 16.66n)
VDN srcn cm PULSE(0.5m -0.5m 1n 100p 100p 8.23n 16.66n)

* source resistance and array top plates
XRP srcp inp 0 rppd w=0.5u l=1.7u
XRN srcn inn 0 rppd w=0.5u l=1.7u
XCP inp 0 cap_cmim w=23u l=23u
XCN inn 0 cap_cmim w=23u l=23u

XDUT inp inn clkc outp outn vdd 0 sar_comparator

* logic input load
XLP outp 0 cap_cmim w=1.4u l=1.4u
XLN outn 0 cap_cmim w=1.4u l=1.4u

* small current step into VBP, long after the burst
* The response gives the time constant with which VBP recovers from a kick.
ITEST 0 xdut.vbp PWL(0 0 5400n 0 5400.1n 50n)

.options method=gear reltol=1e-4
.tran 50p 6200n

.control
set num_threads=1
save v(vdd) v(xdut.vbp) i(vdd)
run
let failed = 0

* settled VBP before the burst, checked again after it
let reference = 1e3
meas tran reference find v(xdut.vbp) at=3990n
let after_burst = 1e3
meas tran after_burst find v(xdut.vbp) at=5390n
if (reference gt 10) or (after_burst gt 10)
  echo "comparator_bias: no settled VBP"
  quit 1
end
let rail = v(vdd)[length(v(vdd)) - 1]
if (reference lt 0.1) or (reference gt rail - 0.1)
  echo "comparator_bias: VBP at $&reference V is not biased between the rails"
  quit 1
end
let drift_mv = 1e3 * abs(after_burst - reference)
if drift_mv gt 0.05
  echo "comparator_bias: VBP moved by $&drift_mv mV between the idle spells, the run is too short to settle"
  quit 1
end

* static current while idle
let supply = 1
meas tran supply avg i(vdd) from=3500n to=3990n
if supply gt 0
  echo "comparator_bias: no supply current"
  quit 1
end
let bias_current_ua = -1e6 * supply

* settling after VDD reaches its final value
* A 3 mV shift of VBP moved no offset of 8 samples at ff_hot and ss_cold by
* more than 0.075 mV, so VBP within 2 mV keeps the first decision inside the
* 0.1 mV memory bound with room for samples of larger offset.
let tolerance = 2e-3
let vbp_error = abs(v(xdut.vbp) - reference)
let largest_error = -1
meas tran largest_error max vbp_error from=1u to=3990n
if largest_error lt 0
  echo "comparator_bias: no VBP error after the ramp"
  quit 1
end
let vbp_settle_ns = 0
if largest_error gt tolerance
  let settled = -1
  meas tran settled when vbp_error=$&tolerance cross=last from=1u to=3990n
  if settled lt 1e-6
    echo "comparator_bias: VBP does not settle within tolerance after the ramp"
    quit 1
  end
  let vbp_settle_ns = 1e9 * (settled - 1e-6)
end

* step across each clock edge of the burst
* Each step runs from just before the edge to 1 ns after it, so the fast
* kick is counted and the slow recovery is not.
let largest = 0
let frame = 0
while frame lt 6
  let cycle = 2
  while cycle lt 12
    let rise = 3998.4e-9 + frame * 99.96e-9 + cycle * 8.33e-9 + 4.165e-9
    let edges = 0
    while edges lt 2
      let edge = rise + edges * 4.165e-9
      let start = edge - 0.05e-9
      let finish = edge + 1e-9
      let before = 1e3
      meas tran before find v(xdut.vbp) at=$&start
      let after = 1e3
      meas tran after find v(xdut.vbp) at=$&finish
      if (before gt 10) or (after gt 10)
        let failed = failed + 1
      else
        if abs(after - before) gt largest
          let largest = abs(after - before)
        end
      end
      let edges = edges + 1
    end
    let cycle = cycle + 1
  end
  let frame = frame + 1
end
if failed gt 0
  echo "comparator_bias: $&failed edges without a VBP step"
  quit 1
end
let vbp_step_mv = 1e3 * largest

* time constant from the response to the current step
let base = 1e3
meas tran base find v(xdut.vbp) at=5399n
let final = 1e3
meas tran final find v(xdut.vbp) at=6195n
if (base gt 10) or (final gt 10) or (final le base)
  echo "comparator_bias: no response to the current step"
  quit 1
end
let target = base + (1 - exp(-1)) * (final - base)
let crossing = -1
meas tran crossing when v(xdut.vbp)=$&target rise=1 from=5400n
if crossing lt 5400.1e-9
  echo "comparator_bias: no time constant"
  quit 1
end
let vbp_recovery_ns = 1e9 * (crossing - 5400.1e-9)

print vbp_step_mv
print vbp_recovery_ns
print vbp_settle_ns
print bias_current_ua
.endc
.end
