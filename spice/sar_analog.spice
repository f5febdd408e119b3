* sar_analog
.subckt sar_analog VINP VINN VREF VDD VSS TRACK COMPCLK OUTP OUTN
+ DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0

* sampling switches
XSWITCHP VINP TOPP TRACK VDD VSS sar_bootstrap_switch
XSWITCHN VINN TOPN TRACK VDD VSS sar_bootstrap_switch

* arrays
XCDACP TOPP LSBP BOTP16 BOTP8 BOTP4 BOTP2 BOTP1 BOTPL8 BOTPL4 BOTPL2 BOTPL1 TRACK VREF VDD VSS sar_cdac
XCDACN TOPN LSBN BOTN16 BOTN8 BOTN4 BOTN2 BOTN1 BOTNL8 BOTNL4 BOTNL2 BOTNL1 TRACK VREF VDD VSS sar_cdac

* comparator
XCOMP TOPP TOPN COMPCLK OUTP OUTN VDD VSS sar_comparator

* P-side bottom-plate drivers
XDRVP8 DACP8 BOTP16 VDD VREF VSS sar_bottom_driver_16
XDRVP7 DACP7 BOTP8 VDD VREF VSS sar_bottom_driver_8
XDRVP6 DACP6 BOTP4 VDD VREF VSS sar_bottom_driver_4
XDRVP5 DACP5 BOTP2 VDD VREF VSS sar_bottom_driver_2
XDRVP4 DACP4 BOTP1 VDD VREF VSS sar_bottom_driver_1
XDRVP3 DACP3 BOTPL8 VDD VREF VSS sar_bottom_driver_8
XDRVP2 DACP2 BOTPL4 VDD VREF VSS sar_bottom_driver_4
XDRVP1 DACP1 BOTPL2 VDD VREF VSS sar_bottom_driver_2
XDRVP0 DACP0 BOTPL1 VDD VREF VSS sar_bottom_driver_1

* N-side bottom-plate drivers
XDRVN8 DACN8 BOTN16 VDD VREF VSS sar_bottom_driver_16
XDRVN7 DACN7 BOTN8 VDD VREF VSS sar_bottom_driver_8
XDRVN6 DACN6 BOTN4 VDD VREF VSS sar_bottom_driver_4
XDRVN5 DACN5 BOTN2 VDD VREF VSS sar_bottom_driver_2
XDRVN4 DACN4 BOTN1 VDD VREF VSS sar_bottom_driver_1
XDRVN3 DACN3 BOTNL8 VDD VREF VSS sar_bottom_driver_8
XDRVN2 DACN2 BOTNL4 VDD VREF VSS sar_bottom_driver_4
XDRVN1 DACN1 BOTNL2 VDD VREF VSS sar_bottom_driver_2
XDRVN0 DACN0 BOTNL1 VDD VREF VSS sar_bottom_driver_1

* estimated wire loads
* Top-level routing of the top plates between the drawn switch, the drawn
* comparator and the array, which no extraction covers. The array's own routing
* is in sar_cdac.
CWIRETOPP TOPP VSS 3f
CWIRETOPN TOPN VSS 3f

* Bottom plates from the drivers, about 20 um of Metal2 each.
CWIREBOTP16 BOTP16 VSS 3f
CWIREBOTP8 BOTP8 VSS 2f
CWIREBOTP4 BOTP4 VSS 2f
CWIREBOTP2 BOTP2 VSS 2f
CWIREBOTP1 BOTP1 VSS 2f
CWIREBOTPL8 BOTPL8 VSS 2f
CWIREBOTPL4 BOTPL4 VSS 2f
CWIREBOTPL2 BOTPL2 VSS 2f
CWIREBOTPL1 BOTPL1 VSS 2f
CWIREBOTN16 BOTN16 VSS 3f
CWIREBOTN8 BOTN8 VSS 2f
CWIREBOTN4 BOTN4 VSS 2f
CWIREBOTN2 BOTN2 VSS 2f
CWIREBOTN1 BOTN1 VSS 2f
CWIREBOTNL8 BOTNL8 VSS 2f
CWIREBOTNL4 BOTNL4 VSS 2f
CWIREBOTNL2 BOTNL2 VSS 2f
CWIREBOTNL1 BOTNL1 VSS 2f

* Clock and command lines from the logic, about 100 um each.
CWIRETRACK TRACK VSS 15f
CWIRECOMPCLK COMPCLK VSS 10f
CWIREOUTP OUTP VSS 5f
CWIREOUTN OUTN VSS 5f
CWIREDACP8 DACP8 VSS 5f
CWIREDACP7 DACP7 VSS 5f
CWIREDACP6 DACP6 VSS 5f
CWIREDACP5 DACP5 VSS 5f
CWIREDACP4 DACP4 VSS 5f
CWIREDACP3 DACP3 VSS 5f
CWIREDACP2 DACP2 VSS 5f
CWIREDACP1 DACP1 VSS 5f
CWIREDACP0 DACP0 VSS 5f
CWIREDACN8 DACN8 VSS 5f
CWIREDACN7 DACN7 VSS 5f
CWIREDACN6 DACN6 VSS 5f
CWIREDACN5 DACN5 VSS 5f
CWIREDACN4 DACN4 VSS 5f
CWIREDACN3 DACN3 VSS 5f
CWIREDACN2 DACN2 VSS 5f
CWIREDACN1 DACN1 VSS 5f
CWIREDACN0 DACN0 VSS 5f
.ends
