* drain couplings of r2r_pair_n at 8 units of W = 10 um, L = 2 um, drawn before the upper row swapped its drain and gate buses
* values copied from Magic's flat extraction with coupling (ext2spice cthresh 0), rounded to 10 aF
C0 dinn dinp 7.88f
C1 dinn inn 6.30f
C2 dinn inp 2.37f
C3 dinn tail 8.54f
C4 dinn vss 9.83f
C5 dinp inn 0.61f
C6 dinp inp 6.34f
C7 dinp tail 14.79f
C8 dinp vss 5.17f
