* sar_bootstrap_switch
.subckt sar_bootstrap_switch VIN VOUT TRACK VDD VSS

* track inverter
* Small, it only drives the gates of MDOWN and MRESET.
XMINVP TRACKB TRACK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINVN TRACKB TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sampling device
* 5 um keeps the on-resistance near 200 Ohm at ss_cold with the source at 0.9 V,
* while its drain adds only a few fF to the top plate.
XMSAMPLE VIN GATE VOUT VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* boost capacitor
* About ten times the gate node, so the boosted gate reaches about 0.9 VDD above VIN.
* The top plate (PLUS) sits on the boosted node because its parasitic is the smaller.
XCBOOST BOOST BOTTOM cap_cmim w=14u l=14u

* charge in hold
* The PMOS gate is the boosted gate, so it is off while tracking and its own well
* follows BOOST to keep the drain junction reverse biased.
XMCHARGE BOOST GATE VDD BOOST sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRESET BOTTOM TRACKB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* connect the capacitor in track
* MTOP must lift the gate node within a few hundred ps, the others move small nodes.
XMINPUT BOTTOM GATE VIN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTOP GATE PGATE BOOST BOOST sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOFF PGATE TRACK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPON PGATE TRACK BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPHOLD PGATE GATE BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* early input connection
* Pulls BOTTOM toward VIN as soon as TRACK rises. Without it BOTTOM floated
* while MTOP lifted GATE and fell to -0.39 V at ff_hot, which put 1.71 V across
* MPON and MPOFF, above the 1.65 V thin-oxide limit.
XMINSTART BOTTOM TRACK VIN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate discharge
* The cascode at VDD keeps the drain-source voltage of both devices under the
* oxide limit when the gate sits at VIN + VDD. Wide for a fast, input-independent turn-off.
XMCASCODE GATE VDD DISCHARGE VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDOWN DISCHARGE TRACKB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
