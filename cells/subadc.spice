* Stage sub-ADC, six comparators

.subckt subadc INP INN CK R3 R5 R7 R9 R11 R13 T1 T2 T3 T4 T5 T6 N1 N2 N3 N4 N5 N6 VDD VSS

* wire loads of the input and clock lines
xwinp INP VSS cparasitic c=40f
xwinn INN VSS cparasitic c=40f
xwck CK VSS cparasitic c=20f

* one comparator per threshold
xc1 INP INN R3 R13 CK T1 N1 VDD VSS strongarm
xc2 INP INN R5 R11 CK T2 N2 VDD VSS strongarm
xc3 INP INN R7 R9 CK T3 N3 VDD VSS strongarm
xc4 INP INN R9 R7 CK T4 N4 VDD VSS strongarm
xc5 INP INN R11 R5 CK T5 N5 VDD VSS strongarm
xc6 INP INN R13 R3 CK T6 N6 VDD VSS strongarm

.ends subadc
