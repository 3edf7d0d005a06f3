* bias cell: PTAT reference from iref, tail mirror, base levels and cascode levels

.subckt bias vcc gnd iref range nt rng vb_da vb_fd vcas_da vcas_fd

* reference diode on iref
xqr iref iref gnd gnd npn13G2 Nx=1
xcr iref gnd cap_cmim w=15u l=15u

* keep-alive, about 4 uA into the reference when the iref pin is open
xrka vcc iref gnd rhigh w=0.5u l=120u

* widlar cell, 105 uA = vt ln(10 iref / 105 uA) / 580 ohm
* about vt over rppd^0.7, so the drive into the rsil interstage shunt rises with
* temperature and moves 9 % over the resistor corners, not with the HBT's current gain
xqw pc iref ew gnd npn13G2 Nx=10
xrw ew gnd gnd rppd w=1u l=1.96u

* widlar cascode on vb_da
* without it the widlar device sees vcc less a pmos threshold, 2.4 V, when iref is absent
xqwc pg vb_da pc gnd npn13G2 Nx=1

* pmos mirror, 5/0.5 um fingers
* short gates and no gate capacitor, so 100 uA pulls the mirror on within 2 ns of power-up
xm1 pg pg vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=12.7u pd=12.7u
xm2 rt pg vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8 as=12p ad=12p ps=46u pd=46u
xm3 vb_fd pg vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 as=5p ad=5p ps=19u pd=19u

* tail reference, 420 uA at the tail's density so the tail's base current is small beside it
xqt rt rt et gnd npn13G2 Nx=1
xrt et gnd gnd rppd w=2u l=3.55u
xcnt rt gnd cap_cmim w=12u l=12u

* driver base level, a diode and 0.75 V of resistor drop fed from vcc
* it does not depend on iref, so the driver pair keeps its emitter level when iref is absent
xrfa vcc vb_da gnd rppd w=1u l=21u
xqvb vb_da vb_da evb gnd npn13G2 Nx=1
xrvb evb gnd gnd rppd w=1u l=14.4u
xcvb vb_da gnd cap_cmim w=12u l=12u

* doubler base level, 158 uA from the mirror into 16 units, the pair's density
* 170 ohm of source against the pair's rectified base current; two devices, because
* the card's Nx ends at 10
xqfb1 vb_fd vb_fd gnd gnd npn13G2 Nx=10
xqfb2 vb_fd vb_fd gnd gnd npn13G2 Nx=6
xcfb vb_fd gnd cap_cmim w=12u l=12u

* cascode levels from dividers, 0.85 and 0.79 of vcc
* the doubler's is lower, so its pair stays under 1.5 V at 2.6 V and 85 C where the
* cascode runs at a few uA a unit, and its cascode keeps Vce at the swing's trough
xrta vcc vcas_da gnd rppd w=1u l=5.25u
xrba vcas_da gnd gnd rppd w=1u l=31u
xrtf vcc vcas_fd gnd rppd w=1u l=7.9u
xrbf vcas_fd gnd gnd rppd w=1u l=30u

* range pin, pulled down so that an open pin selects the low range
xrpd range gnd gnd rhigh w=0.5u l=60u

* tail base and range gate
xrnt rt nt gnd rsil w=1u l=1u
xrrg range rng gnd rppd w=1u l=4u
.ends bias
