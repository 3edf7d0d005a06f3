* core with the cascode base straps, for the strap variants of chain and stability
* Magic extracts no inductance, so the strap from each joined cascode base row to its
* bypass capacitor or feed resistor is estimated at 1 pH/um of drawn length and added here
* it must follow the wiring of core in circuits/core.spice

.subckt core_strap vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out
+ lstrap_da=25p lstrap_fd=25p
xdrv da_in_p da_in_n da_out_p da_out_n cas_da nt rng vb_da vcc gnd driver
xdbl fd_in_p fd_in_n fd_out cas_fd gnd doubler
xbias vcc gnd iref range nt rng vb_da vb_fd vcas_da vcas_fd bias

xcbda vcas_da gnd cap_cmim w=20u l=20u
lsda cas_da st_da {lstrap_da}
xrfda vcas_da st_da gnd rppd w=1u l=2u

lsfd cas_fd bp_fd {lstrap_fd}
xrffd vcas_fd bp_fd gnd rppd w=1u l=2u
xcbfd bp_fd cdfd cap_cmim w=20u l=20u
xrdfd cdfd gnd gnd rsil w=2u l=1u
.ends core_strap

.subckt lodoubler_strap in_p in_n out_p out_n vcc gnd iref range
xcore vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core_strap
xnet in_p in_n out_p out_n vcc gnd da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks
.ends lodoubler_strap
