* Reference ladder

.subckt ladder VREFP VREFN EN R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 VDD VSS

* switch the ladder on
xinv enb EN VDD VSS sg13g2_inv_1
xmp top enb VREFP VDD sg13_lv_pmos w=10u l=0.13u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 4.4k.um at 0.8 V, L=0.13, tt (ron_tt)
xmn bottom EN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 2.5k.um at 0.32 V, L=0.13, tt (ron_tt)

* divide the references
* The end units are shortened by the on-resistance of the enable switches, so the taps sit on
* their nominal levels at the typical corner.
xr16 top R15 VSS rppd w=2u l=3.27u
xr15 R15 R14 VSS rppd w=2u l=3.6u
xr14 R14 R13 VSS rppd w=2u l=3.6u
xr13 R13 R12 VSS rppd w=2u l=3.6u
xr12 R12 R11 VSS rppd w=2u l=3.6u
xr11 R11 R10 VSS rppd w=2u l=3.6u
xr10 R10 R9 VSS rppd w=2u l=3.6u
xr9 R9 R8 VSS rppd w=2u l=3.6u
xr8 R8 R7 VSS rppd w=2u l=3.6u
xr7 R7 R6 VSS rppd w=2u l=3.6u
xr6 R6 R5 VSS rppd w=2u l=3.6u
xr5 R5 R4 VSS rppd w=2u l=3.6u
xr4 R4 R3 VSS rppd w=2u l=3.6u
xr3 R3 R2 VSS rppd w=2u l=3.6u
xr2 R2 R1 VSS rppd w=2u l=3.6u
xr1 R1 bottom VSS rppd w=2u l=3.27u

* decouple the taps
xc1 R1 VSS cap_cmim w=30u l=30u
xc2 R2 VSS cap_cmim w=30u l=30u
xc3 R3 VSS cap_cmim w=30u l=30u
xc4 R4 VSS cap_cmim w=30u l=30u
xc5 R5 VSS cap_cmim w=30u l=30u
xc6 R6 VSS cap_cmim w=30u l=30u
xc7 R7 VSS cap_cmim w=30u l=30u
xc8 R8 VSS cap_cmim w=30u l=30u
xc9 R9 VSS cap_cmim w=30u l=30u
xc10 R10 VSS cap_cmim w=30u l=30u
xc11 R11 VSS cap_cmim w=30u l=30u
xc12 R12 VSS cap_cmim w=30u l=30u
xc13 R13 VSS cap_cmim w=30u l=30u
xc14 R14 VSS cap_cmim w=30u l=30u
xc15 R15 VSS cap_cmim w=30u l=30u

* wire loads of the tap lines across the macro
xw1 R1 VSS cparasitic c=30f
xw2 R2 VSS cparasitic c=30f
xw3 R3 VSS cparasitic c=30f
xw4 R4 VSS cparasitic c=30f
xw5 R5 VSS cparasitic c=30f
xw6 R6 VSS cparasitic c=30f
xw7 R7 VSS cparasitic c=30f
xw8 R8 VSS cparasitic c=30f
xw9 R9 VSS cparasitic c=30f
xw10 R10 VSS cparasitic c=30f
xw11 R11 VSS cparasitic c=30f
xw12 R12 VSS cparasitic c=30f
xw13 R13 VSS cparasitic c=30f
xw14 R14 VSS cparasitic c=30f
xw15 R15 VSS cparasitic c=30f

.ends ladder
