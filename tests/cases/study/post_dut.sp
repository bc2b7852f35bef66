* gobi_slice.study post test: the device under test of the synthetic raw files
Xdut q qn ck ckn d dn post_dut
.subckt post_dut q qn ck ckn d dn
Q1 c1 b1 e1 npnmodel
.ends post_dut
.end
