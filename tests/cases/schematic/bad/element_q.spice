* element_q: a bare Q element instead of an X instance of npn13G2
.subckt element_q C B E
Q1 C B E npn13G2 ; error here
.ends element_q
