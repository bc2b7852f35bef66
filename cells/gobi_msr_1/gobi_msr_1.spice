* gobi_msr_1: master-slave flip-flop of two gobi_rlatch_lp1, Q takes D on CK rising.
* The master gets the clock pair crossed, so it tracks while CK is low and holds from the
* rising edge; the slave tracks the master's held output while CK is high. The slave's
* data pair sees the master's own output levels.
* Stated current (VEE pin, schematic, tt): 500 uA.
.subckt gobi_msr_1 Q Q_N D D_N CK CK_N VB VB_EF VCC VEE
XM qm qm_n D D_N CK_N CK VB VB_EF VCC VEE gobi_rlatch_lp1
XS Q Q_N qm qm_n CK CK_N VB VB_EF VCC VEE gobi_rlatch_lp1
.ends gobi_msr_1
