* Charge-pump segments of the ground-referenced transmitter

* Parameter units is the number of segments that one instance stands for.
* Every device takes it as its multiplicity, which is exact for the BSIM-CMG
* models where m on a subcircuit is not. Each net also carries the local wire
* load of the units beyond the first, which the sign-off shunt does not count.

* Gates
.subckt tx_driver_segment_inv a y vdd vss wn=2 wp=2 units=1
Np y a vdd vdd pmos_slvt l=20n nfin={wp} m={units}
Nn y a vss vss nmos_slvt l=20n nfin={wn} m={units}
cy y vss {(units-1)*0.15f*cscale}
.ends

.subckt tx_driver_segment_nand2 a b y vdd vss wn=2 wp=2 units=1
Np1 y a vdd vdd pmos_slvt l=20n nfin={wp} m={units}
Np2 y b vdd vdd pmos_slvt l=20n nfin={wp} m={units}
Nn1 y a x vss nmos_slvt l=20n nfin={wn} m={units}
Nn2 x b vss vss nmos_slvt l=20n nfin={wn} m={units}
cy y vss {(units-1)*0.15f*cscale}
cx x vss {(units-1)*0.15f*cscale}
.ends

.subckt tx_driver_segment_nand3 a b c y vdd vss wn=3 wp=2 units=1
Np1 y a vdd vdd pmos_slvt l=20n nfin={wp} m={units}
Np2 y b vdd vdd pmos_slvt l=20n nfin={wp} m={units}
Np3 y c vdd vdd pmos_slvt l=20n nfin={wp} m={units}
Nn1 y a x1 vss nmos_slvt l=20n nfin={wn} m={units}
Nn2 x1 b x2 vss nmos_slvt l=20n nfin={wn} m={units}
Nn3 x2 c vss vss nmos_slvt l=20n nfin={wn} m={units}
cy y vss {(units-1)*0.15f*cscale}
cx1 x1 vss {(units-1)*0.15f*cscale}
cx2 x2 vss {(units-1)*0.15f*cscale}
.ends

.subckt tx_driver_segment_nor2 a b y vdd vss wn=2 wp=4 units=1
Np1 x a vdd vdd pmos_slvt l=20n nfin={wp} m={units}
Np2 y b x vdd pmos_slvt l=20n nfin={wp} m={units}
Nn1 y a vss vss nmos_slvt l=20n nfin={wn} m={units}
Nn2 y b vss vss nmos_slvt l=20n nfin={wn} m={units}
cy y vss {(units-1)*0.15f*cscale}
cx x vss {(units-1)*0.15f*cscale}
.ends

* One flying capacitor with its switches. The drive window follows clock, the
* precharge window follows clock_b, and the precharge switches open one gate
* earlier and close two gates later than the drive switches.
.subckt tx_driver_segment_half data clock clock_delayed clock_b clock_b_delayed enable line vdd vss units=1

* drive and precharge controls
Xdata_b data data_b vdd vss tx_driver_segment_inv wn=1 wp=1 units={units}
Xhi_b clock data enable hi_b vdd vss tx_driver_segment_nand3 wn=4 wp=3 units={units}
Xhi hi_b hi vdd vss tx_driver_segment_inv wn=13 wp=13 units={units}
Xlo_b clock data_b enable lo_b vdd vss tx_driver_segment_nand3 wn=4 wp=3 units={units}
Xlo lo_b lo vdd vss tx_driver_segment_inv wn=13 wp=13 units={units}

* The precharge gates drive 16 to 19 switch fins a fin against 10 to 11 for
* the hi and lo drivers, to keep the load off both clock phases, which reach
* them in all sixteen segments. At ss the top plate still ends precharge
* within 5 mV of vdd and the bottom plate within 20 mV of ground.
Xprecharge_b clock_b clock_b_delayed precharge_b vdd vss tx_driver_segment_nand2 wn=16 wp=12 units={units}
Xprecharge clock clock_delayed precharge vdd vss tx_driver_segment_nor2 wn=8 wp=16 units={units}

* flying capacitor, NMOS gate as top plate
* 3320 SLVT fins give about 225 fF at vdd. The gate charge between vdd and
* 0.25 V is only about half of C times vdd, and a 290 mVpp line needs about
* 60 fC from each segment every UI.
Ncap bottom top bottom vss nmos_slvt l=20n nfin=3320 m={units}

* precharge to vdd
* The bottom plate's off switches here and in the one drive are RVT. A zero
* pulls the bottom plate below ground, where LVT switches with their gates at
* ground would conduct from ground into the plate and discharge it.
Nprecharge_top top precharge_b vdd vdd pmos_slvt l=20n nfin=215 m={units}
Nprecharge_bottom bottom precharge vss vss nmos_rvt l=20n nfin=126 m={units}

* drive a one: bottom to ground, top to line
* The top switch sets the swing. Its source sits on the positive line, so it
* gets less gate drive than its zero-drive twin and is wider. The ratio of 54
* to 37 fins balances the offset between ss at 0 C, where the one is weakest,
* and ff at 105 C.
Nhi_bottom bottom hi vss vss nmos_rvt l=20n nfin=90 m={units}
Nhi_top line hi top vss nmos_lvt l=20n nfin=54 m={units}

* drive a zero: top to ground, bottom to line. The bottom switch is the wide
* one, so the bottom plate stays near the line voltage and no junction on it
* is forward biased.
Nlo_top top lo vss vss nmos_lvt l=20n nfin=37 m={units}
Nlo_bottom line lo bottom vss nmos_lvt l=20n nfin=90 m={units}

* zero-only trim capacitor
* It is flipped with the main capacitor on a zero only, so the zero drive
* makes up the charge that the plate parasitics add to a one and take from a
* zero. Its switches scale with it, so it discharges with the same time
* constant as the main capacitor.
Ntrim trim_bottom trim_top trim_bottom vss nmos_slvt l=20n nfin=108 m={units}
Ntrim_precharge_top trim_top precharge_b vdd vdd pmos_slvt l=20n nfin=7 m={units}
Ntrim_precharge_bottom trim_bottom precharge vss vss nmos_rvt l=20n nfin=5 m={units}
Ntrim_top trim_top lo vss vss nmos_lvt l=20n nfin=1 m={units}
Ntrim_bottom bottom lo trim_bottom vss nmos_lvt l=20n nfin=3 m={units}

* local load of the other units
ctop top vss {(units-1)*0.15f*cscale}
cbottom bottom vss {(units-1)*0.15f*cscale}
ctrim_top trim_top vss {(units-1)*0.15f*cscale}
ctrim_bottom trim_bottom vss {(units-1)*0.15f*cscale}
.ends

.subckt tx_driver_segment data_even data_odd clock_6 clock_6_b enable line vdd vss units=1

* local clock delays
Xclock_1 clock_6 clock_1 vdd vss tx_driver_segment_inv wn=2 wp=2 units={units}
Xclock_2 clock_1 clock_delayed vdd vss tx_driver_segment_inv wn=4 wp=4 units={units}
Xclock_b_1 clock_6_b clock_b_1 vdd vss tx_driver_segment_inv wn=2 wp=2 units={units}
Xclock_b_2 clock_b_1 clock_b_delayed vdd vss tx_driver_segment_inv wn=4 wp=4 units={units}

* even capacitor drives while clock_6 is high, odd while it is low
Xeven data_even clock_6 clock_delayed clock_6_b clock_b_delayed enable line vdd vss tx_driver_segment_half units={units}
Xodd data_odd clock_6_b clock_b_delayed clock_6 clock_delayed enable line vdd vss tx_driver_segment_half units={units}
.ends
