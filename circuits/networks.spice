* length of a 1 um wide rsil resistor for r in ohm (7 ohm/sq and 9 ohm of contacts)
.func rsilen(r) {(r-9)/7*1e-6}

* side of a square MIM capacitor in metres for c in fF (1.5 fF/um2 and 0.04 fF/um of edge)
.func mimside(c) {(-0.1067+sqrt(0.01138+2.6667*c))/2*1e-6}

* coil networks around the core
.subckt networks in_p in_n out_p out_n vcc gnd da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out
+ l1p=443p l1s=234p c1p=64 l2p=500p l2s=380p c2p=2 c2s=4 lo=330p ls3=230p cs3=38 ltr=380p ctr=74

* supply decoupling, damped against the package inductance
xcdec vcc dec cap_cmim w=110u l=110u
xrdec dec gnd gnd rsil w=8u l=8u

* T1 input balun, secondary centre tap on vb_da
xt1 in_p in_n ct1 da_in_p da_in_n vb_da xfmr lp={l1p} ls={l1s} f0=30g
xc1p in_p in_n cap_cmim w={mimside(c1p)} l={mimside(c1p)}
xct1 vb_da gnd cap_cmim w=18u l=18u

* T2 interstage, primary centre tap fed from vcc through 12 ohm, secondary centre tap on vb_fd
* the secondary shunt sets the interstage Q near 2, so the drive stays flat over the band
* and over a 7 % shift of every capacitance
* the shunt is 80 ohm of rsil and 60 ohm of rppd, split about the axis, so the drive rises
* with temperature a little faster than vt and the interstage Q stays low at 85 C
xt2 da_out_p da_out_n ct2p fd_in_p fd_in_n vb_fd xfmr lp={l2p} ls={l2s} f0=30g
xc2p da_out_p da_out_n cap_cmim w={mimside(c2p)} l={mimside(c2p)}
xc2s fd_in_p fd_in_n cap_cmim w={mimside(c2s)} l={mimside(c2s)}
xr2sp fd_in_p r2a gnd rsil w=1u l={rsilen(40)}
xr2pp r2a r2m gnd rppd w=8u l=0.65u
xr2pn r2m r2b gnd rppd w=8u l=0.65u
xr2sn r2b fd_in_n gnd rsil w=1u l={rsilen(40)}
xrt2 vcc ct2p gnd rsil w=2u l=2.2u
xct2p ct2p gnd cap_cmim w=40u l=40u
xct2s vb_fd gnd cap_cmim w=18u l=18u

* output tank and balun T3, primary from fd_out to decoupled vcc
xt3 fd_out vt3 ct3 out_p out_n gnd xfmr lp={lo} ls={ls3} f0=60g
xc3s out_p out_n cap_cmim w={mimside(cs3)} l={mimside(cs3)}
xrt3 vcc vt3 gnd rsil w=4u l=2u
xct3 vt3 gnd cap_cmim w=40u l=40u

* 30 GHz series trap at fd_out
xltr fd_out tr coil l={ltr} f0=30g
xctr tr gnd cap_cmim w={mimside(ctr)} l={mimside(ctr)}
.ends networks
