* A cell that calls cmllatch_x1, which has no CDL yet

.SUBCKT calls_cmllatch D D_N CK CK_N Q Q_N VBN VDD VSS
XLATCH D D_N CK CK_N Q Q_N VBN VDD VSS cmllatch_x1
.ENDS calls_cmllatch
