* written for the tests as plain text, not extracted: one coupling of each side in three notations, 4.0 fF in all
C0 dinp tail 1.5f
C1 dinp tail 0.5e-15
C2 tail dinp 0.002p
C3 dinn tail 4f
