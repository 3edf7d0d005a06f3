* differential cascode driver on a degenerated, range-switched tail

.subckt driver in_p in_n out_p out_n cb nt rng vb vcc gnd

* port damping, 165 ohm at the bases and 230 ohm at the collectors, each to its AC ground
* without it the bare base and cascode ports read K below 1 in both modes
xrip in_p vb gnd rppd w=2u l=1u
xrin in_n vb gnd rppd w=2u l=1u
xrop out_p vcc gnd rppd w=2u l=1.5u
xron out_n vcc gnd rppd w=2u l=1.5u

* input pair, four unit devices a side so that each sees at most 2 mA at the peak
xq1p1 ce_p in_p tail gnd npn13G2 Nx=1
xq1p2 ce_p in_p tail gnd npn13G2 Nx=1
xq1p3 ce_p in_p tail gnd npn13G2 Nx=1
xq1p4 ce_p in_p tail gnd npn13G2 Nx=1
xq1n1 ce_n in_n tail gnd npn13G2 Nx=1
xq1n2 ce_n in_n tail gnd npn13G2 Nx=1
xq1n3 ce_n in_n tail gnd npn13G2 Nx=1
xq1n4 ce_n in_n tail gnd npn13G2 Nx=1

* cascodes, same unit count as the pair
xq2p1 out_p cb ce_p gnd npn13G2 Nx=1
xq2p2 out_p cb ce_p gnd npn13G2 Nx=1
xq2p3 out_p cb ce_p gnd npn13G2 Nx=1
xq2p4 out_p cb ce_p gnd npn13G2 Nx=1
xq2n1 out_n cb ce_n gnd npn13G2 Nx=1
xq2n2 out_n cb ce_n gnd npn13G2 Nx=1
xq2n3 out_n cb ce_n gnd npn13G2 Nx=1
xq2n4 out_n cb ce_n gnd npn13G2 Nx=1

* tail, about 5.8 mA always on, the low range
* rppd like the tail reference's resistor, so the tail is a fixed multiple of the mirror current
xqtf tail nt etf gnd npn13G2 Nx=10
xrtf etf gnd gnd rppd w=12u l=1.19u

* tail, about 2.2 mA more in the high range, through the range switch
* the resistor is short by the switch's 17 ohm on-resistance
xqts tail nt ets gnd npn13G2 Nx=5
xrts ets sw gnd rppd w=6u l=1.33u
xmsw sw rng gnd gnd sg13_hv_nmos w=100u l=0.45u ng=20 as=30p ad=30p ps=106u pd=106u

.ends driver
