* Four-bit flash

.subckt flash INP INN CK R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS

* one comparator per threshold
xc1 INP INN R1 R15 CK T1 q1 VDD VSS strongarm
xc2 INP INN R2 R14 CK T2 q2 VDD VSS strongarm
xc3 INP INN R3 R13 CK T3 q3 VDD VSS strongarm
xc4 INP INN R4 R12 CK T4 q4 VDD VSS strongarm
xc5 INP INN R5 R11 CK T5 q5 VDD VSS strongarm
xc6 INP INN R6 R10 CK T6 q6 VDD VSS strongarm
xc7 INP INN R7 R9 CK T7 q7 VDD VSS strongarm
xc8 INP INN R8 R8 CK T8 q8 VDD VSS strongarm
xc9 INP INN R9 R7 CK T9 q9 VDD VSS strongarm
xc10 INP INN R10 R6 CK T10 q10 VDD VSS strongarm
xc11 INP INN R11 R5 CK T11 q11 VDD VSS strongarm
xc12 INP INN R12 R4 CK T12 q12 VDD VSS strongarm
xc13 INP INN R13 R3 CK T13 q13 VDD VSS strongarm
xc14 INP INN R14 R2 CK T14 q14 VDD VSS strongarm
xc15 INP INN R15 R1 CK T15 q15 VDD VSS strongarm

.ends flash
