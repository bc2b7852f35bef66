* a subckt with no HBT in it: gobi_slice.headroom must refuse it
.subckt hr_none a b
r1 a b 1k
.ends hr_none
xnone n1 n2 hr_none
