dac_command_runt
.include $ROOT/spice/sar_analog.spice

* supplies
VVDD vdd 0 {vdd}
VVREF vref 0 {vref}

* inputs near full scale through 100 Ohm
* N samples 25 mV, so its top plate is the lowest that a conversion meets and
* every runt pulls it toward the switch's drain junction.
VINP sinp 0 0.875
VINN sinn 0 0.025
RINP sinp vinp 100
RINN sinn vinn 100

* track from 10 ns to 50 ns, after the boost capacitors have charged
VTRACK strack 0 PWL(0 0 10n 0 10.08n {vdd} 50n {vdd} 50.08n 0)
RTRACK strack track 1k

* comparator evaluates while CLK is low, from half a cycle after TRACK falls
VCOMPCLK scompclk 0 PULSE(0 {vdd} 54.1667n 80p 80p 4.0867n 8.3333n)
RCOMPCLK scompclk compclk 1k

* P switches every bit at its deciding edge
VDACP8 sdacp8 0 PWL(0 {vdd} 58.3333n {vdd} 58.4133n 0)
VDACP7 sdacp7 0 PWL(0 {vdd} 66.6666n {vdd} 66.7466n 0)
VDACP6 sdacp6 0 PWL(0 {vdd} 74.9999n {vdd} 75.0799n 0)
VDACP5 sdacp5 0 PWL(0 {vdd} 83.3332n {vdd} 83.4132n 0)
VDACP4 sdacp4 0 PWL(0 {vdd} 91.6665n {vdd} 91.7465n 0)
VDACP3 sdacp3 0 PWL(0 {vdd} 99.9998n {vdd} 100.0798n 0)
VDACP2 sdacp2 0 PWL(0 {vdd} 108.3331n {vdd} 108.4131n 0)
VDACP1 sdacp1 0 PWL(0 {vdd} 116.6664n {vdd} 116.7464n 0)
VDACP0 sdacp0 0 PWL(0 {vdd} 124.9997n {vdd} 125.0797n 0)

* N dips for 150 ps at each edge, measured at half VDD, when runt = 1
VDACN8 sdacn8 0 PWL(0 {vdd} 58.3333n {vdd} 58.4133n {vdd*(1-runt)} 58.4833n {vdd*(1-runt)} 58.5633n {vdd})
VDACN7 sdacn7 0 PWL(0 {vdd} 66.6666n {vdd} 66.7466n {vdd*(1-runt)} 66.8166n {vdd*(1-runt)} 66.8966n {vdd})
VDACN6 sdacn6 0 PWL(0 {vdd} 74.9999n {vdd} 75.0799n {vdd*(1-runt)} 75.1499n {vdd*(1-runt)} 75.2299n {vdd})
VDACN5 sdacn5 0 PWL(0 {vdd} 83.3332n {vdd} 83.4132n {vdd*(1-runt)} 83.4832n {vdd*(1-runt)} 83.5632n {vdd})
VDACN4 sdacn4 0 PWL(0 {vdd} 91.6665n {vdd} 91.7465n {vdd*(1-runt)} 91.8165n {vdd*(1-runt)} 91.8965n {vdd})
VDACN3 sdacn3 0 PWL(0 {vdd} 99.9998n {vdd} 100.0798n {vdd*(1-runt)} 100.1498n {vdd*(1-runt)} 100.2298n {vdd})
VDACN2 sdacn2 0 PWL(0 {vdd} 108.3331n {vdd} 108.4131n {vdd*(1-runt)} 108.4831n {vdd*(1-runt)} 108.5631n {vdd})
VDACN1 sdacn1 0 PWL(0 {vdd} 116.6664n {vdd} 116.7464n {vdd*(1-runt)} 116.8164n {vdd*(1-runt)} 116.8964n {vdd})
VDACN0 sdacn0 0 PWL(0 {vdd} 124.9997n {vdd} 125.0797n {vdd*(1-runt)} 125.1497n {vdd*(1-runt)} 125.2297n {vdd})
.param runt = 1

* command lines through 1 kOhm, about a sg13g2 x1 output
RDACP8 sdacp8 dacp8 1k
RDACP7 sdacp7 dacp7 1k
RDACP6 sdacp6 dacp6 1k
RDACP5 sdacp5 dacp5 1k
RDACP4 sdacp4 dacp4 1k
RDACP3 sdacp3 dacp3 1k
RDACP2 sdacp2 dacp2 1k
RDACP1 sdacp1 dacp1 1k
RDACP0 sdacp0 dacp0 1k
RDACN8 sdacn8 dacn8 1k
RDACN7 sdacn7 dacn7 1k
RDACN6 sdacn6 dacn6 1k
RDACN5 sdacn5 dacn5 1k
RDACN4 sdacn4 dacn4 1k
RDACN3 sdacn3 dacn3 1k
RDACN2 sdacn2 dacn2 1k
RDACN1 sdacn1 dacn1 1k
RDACN0 sdacn0 dacn0 1k

* converter analog core
XA vinp vinn vref vdd 0 track compclk outp outn
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 sar_analog
COUTP outp 0 2f
COUTN outn 0 2f

.control
set num_threads=1
set numdgt = 12
save xa.topp xa.topn xa.botn16
* The plates are read 50 ps before each evaluation that follows a runt.
set instants = ( 62.45n 70.7833n 79.1166n 87.4499n 95.7832n 104.1165n 112.4498n 120.7831n 129.1164n )

* plates with the runts
tran 10p 129.2n
set with_p = ( )
set with_n = ( )
foreach instant $instants
  meas tran plate_p find v(xa.topp) at=$instant
  meas tran plate_n find v(xa.topn) at=$instant
  set with_p = ( $with_p $&plate_p )
  set with_n = ( $with_n $&plate_n )
end
meas tran bottom_dip min v(xa.botn16) from=58.3n to=59.5n
meas tran plate_n_dip min v(xa.topn) from=58.3n to=59.5n
set bottom_dip_v = $&bottom_dip
set plate_n_dip_v = $&plate_n_dip

* plates without them
alterparam runt = 0
reset
tran 10p 129.2n
set clean_p = ( )
set clean_n = ( )
foreach instant $instants
  meas tran plate_p find v(xa.topp) at=$instant
  meas tran plate_n find v(xa.topn) at=$instant
  set clean_p = ( $clean_p $&plate_p )
  set clean_n = ( $clean_n $&plate_n )
end

* largest plate difference in LSB, 1.8 V x 0.97 / 1024 differential
let lsb = 1.8 * 0.97 / 1024
let error_p = 0
let error_n = 0
let index = 1
while index <= 9
  let difference_p = abs($with_p[$&index] - $clean_p[$&index]) / lsb
  let difference_n = abs($with_n[$&index] - $clean_n[$&index]) / lsb
  if difference_p > error_p
    let error_p = difference_p
  end
  if difference_n > error_n
    let error_n = difference_n
  end
  let index = index + 1
end
echo "plate_p_error_lsb = $&error_p"
echo "plate_n_error_lsb = $&error_n"
echo "bottom_dip_v = $bottom_dip_v"
echo "plate_n_dip_v = $plate_n_dip_v"
echo "plate_n_last_v = $clean_n[9]"
.endc
.end
