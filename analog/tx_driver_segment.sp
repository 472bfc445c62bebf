* One charge-pump segment of the ground-referenced transmitter

* Gates
.subckt tx_driver_segment_inv a y vdd vss wn=2 wp=2
Np y a vdd vdd pmos_slvt l=20n nfin={wp}
Nn y a vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt tx_driver_segment_nand2 a b y vdd vss wn=2 wp=2
Np1 y a vdd vdd pmos_slvt l=20n nfin={wp}
Np2 y b vdd vdd pmos_slvt l=20n nfin={wp}
Nn1 y a x vss nmos_slvt l=20n nfin={wn}
Nn2 x b vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt tx_driver_segment_nand3 a b c y vdd vss wn=3 wp=2
Np1 y a vdd vdd pmos_slvt l=20n nfin={wp}
Np2 y b vdd vdd pmos_slvt l=20n nfin={wp}
Np3 y c vdd vdd pmos_slvt l=20n nfin={wp}
Nn1 y a x1 vss nmos_slvt l=20n nfin={wn}
Nn2 x1 b x2 vss nmos_slvt l=20n nfin={wn}
Nn3 x2 c vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt tx_driver_segment_nor2 a b y vdd vss wn=2 wp=4
Np1 x a vdd vdd pmos_slvt l=20n nfin={wp}
Np2 y b x vdd pmos_slvt l=20n nfin={wp}
Nn1 y a vss vss nmos_slvt l=20n nfin={wn}
Nn2 y b vss vss nmos_slvt l=20n nfin={wn}
.ends

* One flying capacitor with its switches. The drive window follows clock, the
* precharge window follows clock_b, and the precharge switches open one gate
* earlier and close two gates later than the drive switches.
.subckt tx_driver_segment_half data clock clock_delayed clock_b clock_b_delayed enable line vdd vss

* drive and precharge controls
Xdata_b data data_b vdd vss tx_driver_segment_inv wn=1 wp=1
Xhi_b clock data enable hi_b vdd vss tx_driver_segment_nand3 wn=4 wp=3
Xhi hi_b hi vdd vss tx_driver_segment_inv wn=12 wp=12
Xlo_b clock data_b enable lo_b vdd vss tx_driver_segment_nand3 wn=4 wp=3
Xlo lo_b lo vdd vss tx_driver_segment_inv wn=12 wp=12
Xprecharge_b clock_b clock_b_delayed precharge_b vdd vss tx_driver_segment_nand2 wn=16 wp=12
Xprecharge clock clock_delayed precharge vdd vss tx_driver_segment_nor2 wn=8 wp=16
cp_hi hi vss {0.15f*cscale}
cp_lo lo vss {0.15f*cscale}

* flying capacitor, NMOS gate as top plate
* 2960 SLVT fins give about 200 fF at vdd. The gate charge between vdd and
* 0.25 V is only about half of C times vdd, and a 240 mVpp line needs about
* 50 fC from each segment every UI.
Ncap bottom top bottom vss nmos_slvt l=20n nfin=2960

* precharge to vdd
Nprecharge_top top precharge_b vdd vdd pmos_slvt l=20n nfin=192
Nprecharge_bottom bottom precharge vss vss nmos_lvt l=20n nfin=112

* drive a one: bottom to ground, top to line
* The top switch sets the swing. It is wider than its zero-drive twin because
* its source sits on the positive line and it gets less gate drive.
Nhi_bottom bottom hi vss vss nmos_lvt l=20n nfin=80
Nhi_top line hi top vss nmos_lvt l=20n nfin=46

* drive a zero: top to ground, bottom to line. The bottom switch is the wide
* one, so the bottom plate stays near the line voltage and no junction on it
* is forward biased.
Nlo_top top lo vss vss nmos_lvt l=20n nfin=37
Nlo_bottom line lo bottom vss nmos_lvt l=20n nfin=80

* zero-only trim capacitor
* It is flipped with the main capacitor on a zero only, so the zero drive
* makes up the charge that the plate parasitics add to a one and take from a
* zero. Its switches scale with it, so it discharges with the same time
* constant as the main capacitor.
Ntrim trim_bottom trim_top trim_bottom vss nmos_slvt l=20n nfin=96
Ntrim_precharge_top trim_top precharge_b vdd vdd pmos_slvt l=20n nfin=6
Ntrim_precharge_bottom trim_bottom precharge vss vss nmos_lvt l=20n nfin=4
Ntrim_top trim_top lo vss vss nmos_lvt l=20n nfin=1
Ntrim_bottom bottom lo trim_bottom vss nmos_lvt l=20n nfin=3
.ends

.subckt tx_driver_segment data_even data_odd clock_6 clock_6_b enable line vdd vss

* local clock delays
Xclock_1 clock_6 clock_1 vdd vss tx_driver_segment_inv wn=2 wp=2
Xclock_2 clock_1 clock_delayed vdd vss tx_driver_segment_inv wn=4 wp=4
Xclock_b_1 clock_6_b clock_b_1 vdd vss tx_driver_segment_inv wn=2 wp=2
Xclock_b_2 clock_b_1 clock_b_delayed vdd vss tx_driver_segment_inv wn=4 wp=4

* even capacitor drives while clock_6 is high, odd while it is low
Xeven data_even clock_6 clock_delayed clock_6_b clock_b_delayed enable line vdd vss tx_driver_segment_half
Xodd data_odd clock_6_b clock_b_delayed clock_6 clock_delayed enable line vdd vss tx_driver_segment_half
.ends
