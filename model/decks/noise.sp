noise: driver output noise at the interstage, both ranges, and the kit resistors' thermal noise
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/networks.spice

* supply, reference and range
vsup vcc 0 {vdd}
.param iref_ua=100 iref_shunt=100k
iiref 0 iref {iref_ua*1u}
riref iref 0 {iref_shunt}
vrange rsrc 0 {vdd}
rrange rsrc range 1k

* 100 ohm differential source, the noise input
* the T1 primary centre tap is open, so grounding the n side of the source changes nothing
vin sp 0 dc 0 ac 1
rsp sp in_p 50
rsn in_n 0 50

* the networks, with the 100 ohm load on T3
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks
rlp out_p 0 50
rln out_n 0 50

* doubler output on the supply
* the 30 GHz trap holds fd_out near ground at the carrier anyway
vfdo vcc fd_out 0

xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core

* resistor check, each resistor alone on its own test current
* the kit resistors are compiled r3_cmc models, so their noise is compared with 4kT Re(Z)
* before the driver's noise is used
irppd 0 nrppd dc 0 ac 1
xrppd nrppd 0 0 rppd w=1u l=4u
irsil 0 nrsil dc 0 ac 1
xrsil nrsil 0 0 rsil w=1u l=20u
irhigh 0 nrhigh dc 0 ac 1
xrhigh nrhigh 0 0 rhigh w=0.5u l=10u
btemp temp 0 v=temper

* Sparse solver, because ngspice 45 refuses .noise under KLU
* every noise run starts with no plot, so its spectrum is the plot before its integrated
* noise, and a failed run leaves no vector to write
.control
set num_threads=1
set wr_singlescale
option sparse

op
wrdata noise_temp.txt v(temp)

ac lin 9 28g 32g
wrdata noise_resistor_z.txt v(nrppd) v(nrsil) v(nrhigh)
destroy all
noise v(nrppd) irppd lin 9 28g 32g
setplot previous
wrdata noise_rppd.txt onoise_spectrum
destroy all
noise v(nrsil) irsil lin 9 28g 32g
setplot previous
wrdata noise_rsil.txt onoise_spectrum
destroy all
noise v(nrhigh) irhigh lin 9 28g 32g
setplot previous
wrdata noise_rhigh.txt onoise_spectrum

destroy all
noise v(fd_in_p, fd_in_n) vin lin 9 28g 32g
setplot previous
wrdata noise_high.txt onoise_spectrum inoise_spectrum
alter vrange dc=0
destroy all
noise v(fd_in_p, fd_in_n) vin lin 9 28g 32g
setplot previous
wrdata noise_low.txt onoise_spectrum inoise_spectrum
.endc
.end
