* bias cell: tail mirror reference, base levels and cascode levels

.subckt bias vcc gnd iref range nt rng vb_da vb_fd vcas_da vcas_fd

* tail reference, diode connected on iref
* rsil here against rppd in the tail gives the tail about +2900 ppm/K, close to PTAT,
* which holds the doubler's drive over Vt constant from -20 to 85 C
xqr iref iref er gnd npn13G2 Nx=1
xrr er gnd gnd rsil w=0.5u l=215u
xcr iref gnd cap_cmim w=15u l=15u

* keep-alive, about 4 uA into the reference when the iref pin is open
xrka vcc iref gnd rhigh w=0.5u l=120u

* driver base level, a diode and 0.6 V of resistor drop fed from vcc
* it does not depend on iref, so the driver pair keeps its emitter level when iref is absent
xrfa vcc vb_da gnd rppd w=1u l=21u
xqvb vb_da vb_da evb gnd npn13G2 Nx=1
xrvb evb gnd gnd rppd w=1u l=11.5u
xcvb vb_da gnd cap_cmim w=12u l=12u

* doubler base level, a diode at the pair's current density (16 units at 10 uA)
* 160 uA through 11 kohm charges the decoupling within a few ns of power-up
xrff vcc vb_fd gnd rppd w=0.5u l=21u
xqfb1 vb_fd vb_fd gnd gnd npn13G2 Nx=8
xqfb2 vb_fd vb_fd gnd gnd npn13G2 Nx=8
xcfb vb_fd gnd cap_cmim w=12u l=12u

* cascode levels from dividers, 0.82 and 0.79 of vcc
* the doubler's is lower, so its pair stays under 1.5 V at 2.6 V and 85 C where the
* cascode runs at a few uA a unit, and its cascode keeps Vce at the swing's trough
xrta vcc vcas_da gnd rppd w=1u l=6.8u
xrba vcas_da gnd gnd rppd w=1u l=31u
xrtf vcc vcas_fd gnd rppd w=1u l=7.9u
xrbf vcas_fd gnd gnd rppd w=1u l=30u

* range pin, pulled down so that an open pin selects the low range
xrpd range gnd gnd rhigh w=0.5u l=60u

* tail base and range gate
xrnt iref nt gnd rsil w=1u l=1u
xrrg range rng gnd rppd w=1u l=4u
.ends bias
