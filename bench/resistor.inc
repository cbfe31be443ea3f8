* PRODUCT RESISTOR R, ELEVEN UNITS OF R_S AT 20 UA
Ir vss r0 20u
Xr1 r0 r1 vss rppd w=2u l=5u
Xr2 r1 r2 vss rppd w=2u l=5u
Xr3 r2 r3 vss rppd w=2u l=5u
Xr4 r3 r4 vss rppd w=2u l=5u
Xr5 r4 r5 vss rppd w=2u l=5u
Xr6 r5 r6 vss rppd w=2u l=5u
Xr7 r6 r7 vss rppd w=2u l=5u
Xr8 r7 r8 vss rppd w=2u l=5u
Xr9 r8 r9 vss rppd w=2u l=5u
Xr10 r9 r10 vss rppd w=2u l=5u
Xr11 r10 vss vss rppd w=2u l=5u
