* class-B push-push doubler with a common-base cascode

.subckt doubler in_p in_n out cb gnd

* pair, eight unit devices a side, collectors joined at cn
* unit devices so that each side averages eight independent mismatch draws
xqp1 cn in_p gnd gnd npn13G2 Nx=1
xqp2 cn in_p gnd gnd npn13G2 Nx=1
xqp3 cn in_p gnd gnd npn13G2 Nx=1
xqp4 cn in_p gnd gnd npn13G2 Nx=1
xqp5 cn in_p gnd gnd npn13G2 Nx=1
xqp6 cn in_p gnd gnd npn13G2 Nx=1
xqp7 cn in_p gnd gnd npn13G2 Nx=1
xqp8 cn in_p gnd gnd npn13G2 Nx=1
xqn1 cn in_n gnd gnd npn13G2 Nx=1
xqn2 cn in_n gnd gnd npn13G2 Nx=1
xqn3 cn in_n gnd gnd npn13G2 Nx=1
xqn4 cn in_n gnd gnd npn13G2 Nx=1
xqn5 cn in_n gnd gnd npn13G2 Nx=1
xqn6 cn in_n gnd gnd npn13G2 Nx=1
xqn7 cn in_n gnd gnd npn13G2 Nx=1
xqn8 cn in_n gnd gnd npn13G2 Nx=1

* cascode, Nx=9 keeps the 15 to 20 mA peaks under IKF
* 8 would let the extraction regroup each pair side into one device
xqc out cb cn gnd npn13G2 Nx=9

* floor current, so the cascode never runs at zero current and the pair stays under
* 1.5 V of Vce when the mirror that feeds vb_fd is off (iref absent)
xrfl cn gnd gnd rhigh w=0.5u l=12u

.ends doubler
