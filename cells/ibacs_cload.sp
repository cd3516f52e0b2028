*-------------------------------------------------------------------------------------------
* ibacs_cload.sp            Sub-ADC input load, one CDAC a side
*-------------------------------------------------------------------------------------------
.subckt ibacs_cload P N VSS

*---- 6-bit binary CDAC, 64 minimum units a side -------------------------------------------
* One instance with m = 64 draws one mismatch for all its units, which is right for a load.
XCp  P  VSS  cap_cmim  w=1.14u  l=1.14u  m=64  $ 136 fF: 64 x 2.13 fF (1.5 fF/um2, 40 aF/um of edge)
XCn  N  VSS  cap_cmim  w=1.14u  l=1.14u  m=64
.ends ibacs_cload
