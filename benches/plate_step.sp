plate_step
.include $ROOT/spice/sar_analog.spice

* supplies
VVDD vdd 0 {vdd}
VVREF vref 0 {vref}

* inputs about a common mode through 100 Ohm
.param cm = 0.45
.param level = 5m
VINP sinp 0 {cm + level / 2}
VINN sinn 0 {cm - level / 2}
RINP sinp vinp 100
RINN sinn vinn 100

* track from 10 ns to 50 ns, after the boost capacitors have charged
VTRACK strack 0 PWL(0 0 10n 0 10.08n {vdd} 50n {vdd} 50.08n 0)
RTRACK strack track 1k

* ten evaluations from half a cycle after TRACK falls, as in a frame
VCOMPCLK scompclk 0 PULSE(0 {vdd} 54.1667n 80p 80p 4.0867n 8.3333n)
RCOMPCLK scompclk compclk 1k

* array held, every bottom plate at VREF
VDAC sdac 0 {vdd}
RDACP8 sdac dacp8 1k
RDACP7 sdac dacp7 1k
RDACP6 sdac dacp6 1k
RDACP5 sdac dacp5 1k
RDACP4 sdac dacp4 1k
RDACP3 sdac dacp3 1k
RDACP2 sdac dacp2 1k
RDACP1 sdac dacp1 1k
RDACP0 sdac dacp0 1k
RDACN8 sdac dacn8 1k
RDACN7 sdac dacn7 1k
RDACN6 sdac dacn6 1k
RDACN5 sdac dacn5 1k
RDACN4 sdac dacn4 1k
RDACN3 sdac dacn3 1k
RDACN2 sdac dacn2 1k
RDACN1 sdac dacn1 1k
RDACN0 sdac dacn0 1k

* converter analog core
XA vinp vinn vref vdd 0 track compclk outp outn
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 sar_analog
COUTP outp 0 2f
COUTN outn 0 2f

.control
set num_threads=1
save xa.topp xa.topn outp outn

* The plates are read 50 ps before the first and the tenth evaluation, so the
* step of one comparator cycle is a ninth of the change between them. The
* decision of the tenth cycle is read late in its evaluation phase.
let failed = 0
foreach mv 450 230 120 50
  let cm = $mv / 1000
  alterparam cm = $&cm
  foreach level 5 -5
    set side = high
    if $level < 0
      set side = low
    end
    let level_v = $level / 1000
    alterparam level = $&level_v
    reset
    tran 10p 133.2n
    let plate_difference = v(xa.topp) - v(xa.topn)
    let plate_mean = (v(xa.topp) + v(xa.topn)) / 2
    let output_difference = v(outp) - v(outn)
    let first = -1
    let last = -1
    let mean_first = -1
    let mean_last = -1
    let decision = 0
    meas tran first find plate_difference at=54.1167n
    meas tran last find plate_difference at=129.1164n
    meas tran mean_first find plate_mean at=54.1167n
    meas tran mean_last find plate_mean at=129.1164n
    meas tran decision find output_difference at=133.0n
    if (first eq -1) or (last eq -1) or (mean_first eq -1) or (mean_last eq -1)
      echo "plate_step: a plate measure failed at common mode $mv mV, input $level mV"
      let failed = failed + 1
    end

    * the decision must follow the 5 mV input in every cycle
    if decision * $level le 0
      echo "plate_step: the last decision at common mode $mv mV opposes the $level mV input"
      let failed = failed + 1
    end
    let step_uv = 1e6 * (last - first) / 9
    let mean_step_uv = 1e6 * (mean_last - mean_first) / 9
    echo "plate_step_cm_{$mv}mv_{$side}_uv = $&step_uv"
    echo "plate_mean_step_cm_{$mv}mv_{$side}_uv = $&mean_step_uv"
  end
end
if failed > 0
  echo "plate_step: $&failed measures failed"
  quit 1
end
.endc
.end
