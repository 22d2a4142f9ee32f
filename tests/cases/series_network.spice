* series_network.spice: 10 ohm, then 20 ohm and 20 ohm side by side
.subckt case_net a c
R0 a b 10
R1 b c 20
R2 b c 20
R3 d e 5
X0 a c 0 rppd w=1u l=1u
.ends
