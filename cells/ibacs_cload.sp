* ibacs_cload: one sub-ADC input, a side each for P and N.
* A 6-bit binary CDAC presents 64 minimum cap_cmim units a side: 64 x 2.13 fF = 136 fF. As a load
* it is one cap_cmim instance with m = 64 (one mismatch draw is right for a load).
.subckt ibacs_cload P N VSS
XCp P VSS cap_cmim w=1.14u l=1.14u m=64  $ 64 x 2.13 fF (1.5 fF/um2 and 40 aF/um of edge)
XCn N VSS cap_cmim w=1.14u l=1.14u m=64
.ends ibacs_cload
