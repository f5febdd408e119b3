msb_dnl
* supplies and conversion state
VVDD vdd 0 {vdd}
VVREF vref 0 {vref}
VTRACK track 0 0
VCM cm 0 0.45

* arrays
XP topp lsbp bp16 bp8 bp4 bp2 bp1 lp8 lp4 lp2 lp1 track vref vdd 0 sar_cdac
XN topn lsbn bn16 bn8 bn4 bn2 bn1 ln8 ln4 ln2 ln1 track vref vdd 0 sar_cdac

* top-plate loads: open switches, comparator in reset, wiring
VIN vin_source 0 dc 0.45 ac 0
RIN vin_source vin 100
XSWITCHP vin topp track vdd 0 sar_bootstrap_switch
XSWITCHN vin topn track vdd 0 sar_bootstrap_switch
VCLKC clkc 0 0
XCOMP topp topn clkc outp outn vdd 0 sar_comparator
COUTP outp 0 2f
COUTN outn 0 2f
CWIRETOPP topp 0 3f
CWIRETOPN topn 0 3f

* Hold the floating nodes at their conversion levels through leaks far above
* every impedance at the test frequency.
RHOLDP topp cm 1G
RHOLDN topn cm 1G
RLSBP lsbp vref 1G
RLSBN lsbn vref 1G

* top-plate probes for the sampled capacitance
ITOPP 0 topp dc 0 ac 0
ITOPN 0 topn dc 0 ac 0

* bottom plates, each from VREF through a driver's resistance
VBP16 sp16 vref dc 0 ac 0
VBP8 sp8 vref dc 0 ac 0
VBP4 sp4 vref dc 0 ac 0
VBP2 sp2 vref dc 0 ac 0
VBP1 sp1 vref dc 0 ac 0
VLP8 slp8 vref dc 0 ac 0
VLP4 slp4 vref dc 0 ac 0
VLP2 slp2 vref dc 0 ac 0
VLP1 slp1 vref dc 0 ac 0
VBN16 sn16 vref dc 0 ac 0
VBN8 sn8 vref dc 0 ac 0
VBN4 sn4 vref dc 0 ac 0
VBN2 sn2 vref dc 0 ac 0
VBN1 sn1 vref dc 0 ac 0
VLN8 sln8 vref dc 0 ac 0
VLN4 sln4 vref dc 0 ac 0
VLN2 sln2 vref dc 0 ac 0
VLN1 sln1 vref dc 0 ac 0
RBP16 sp16 bp16 500
RBP8 sp8 bp8 500
RBP4 sp4 bp4 500
RBP2 sp2 bp2 500
RBP1 sp1 bp1 500
RLP8 slp8 lp8 500
RLP4 slp4 lp4 500
RLP2 slp2 lp2 500
RLP1 slp1 lp1 500
RBN16 sn16 bn16 500
RBN8 sn8 bn8 500
RBN4 sn4 bn4 500
RBN2 sn2 bn2 500
RBN1 sn1 bn1 500
RLN8 sln8 ln8 500
RLN4 sln4 ln4 500
RLN2 sln2 ln2 500
RLN1 sln1 ln1 500

.control
set num_threads=1

* measure each weight as the top-plate response to its own bottom plate
* Plain variables carry the values, because vectors stay in each run's plot.
set numdgt = 12
set top_p = ( )
set top_n = ( )
foreach source vbp16 vbp8 vbp4 vbp2 vbp1 vlp8 vlp4 vlp2 vlp1 vbn16 vbn8 vbn4 vbn2 vbn1 vln8 vln4 vln2 vln1
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  let response_p = mag(v(topp))
  let response_n = mag(v(topn))
  set top_p = ( $top_p $&response_p )
  set top_n = ( $top_n $&response_n )
  alter $source acmag = 0
end

* sampled capacitance from the top-plate impedance
alter itopp acmag = 1
ac lin 1 1meg 1meg
let top_capacitance_p = 1e15 / (2 * pi * 1e6 * mag(v(topp)))
set top_capacitance_p = $&top_capacitance_p
alter itopp acmag = 0
alter itopn acmag = 1
ac lin 1 1meg 1meg
let top_capacitance_n = 1e15 / (2 * pi * 1e6 * mag(v(topn)))
set top_capacitance_n = $&top_capacitance_n
alter itopn acmag = 0

* input feedthrough of the open switches near Nyquist
alter vin acmag = 1
ac lin 1 5meg 5meg
let feedthrough = 0.5 * (mag(v(topp)) + mag(v(topn)))
echo "input_feedthrough = $&feedthrough"
alter vin acmag = 0

* collect both sides' weights
let msb_p = $top_p[1]
let rest_p = $top_p[2] + $top_p[3] + $top_p[4] + $top_p[5] + $top_p[6] + $top_p[7] + $top_p[8] + $top_p[9]
let unit_p = $top_p[5]
let lsb_section_p = $top_p[6] + $top_p[7] + $top_p[8] + $top_p[9]
let msb_n = $top_n[10]
let rest_n = $top_n[11] + $top_n[12] + $top_n[13] + $top_n[14] + $top_n[15] + $top_n[16] + $top_n[17] + $top_n[18]
let unit_n = $top_n[14]
let lsb_section_n = $top_n[15] + $top_n[16] + $top_n[17] + $top_n[18]

* MSB-transition code widths
* Code 512 ends where the P side has dropped its MSB and the N side the rest,
* and code 511 the other way round, so each width crosses the two sides.
let lsb = (msb_p + rest_p + msb_n + rest_n) / 1022
let dnl_512 = (msb_p - rest_n) / lsb - 1
let dnl_511 = (msb_n - rest_p) / lsb - 1

* LSB-section boundaries, every 16th code
let bridge_dnl = ((unit_p - lsb_section_n) + (unit_n - lsb_section_p)) / (2 * lsb) - 1

echo "dnl_lsb = $&dnl_512"
echo "dnl_511_lsb = $&dnl_511"
echo "bridge_dnl_lsb = $&bridge_dnl"
echo "alpha_p = $&msb_p"
echo "sampled_p_ff = $top_capacitance_p"
echo "sampled_n_ff = $top_capacitance_n"

* every weight for the converter model, MSB first
* Each weight is also read on the other side's plate, which the comparator
* input couples to it.
let index = 1
while index <= 9
  let other = index + 9
  echo "weight_p$&index = $top_p[$&index]"
  echo "weight_n$&index = $top_n[$&other]"
  echo "coupling_p$&index = $top_n[$&index]"
  echo "coupling_n$&index = $top_p[$&other]"
  let index = index + 1
end
.endc
.end
