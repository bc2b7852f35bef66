s/^XM_Q1 xm_td CK_N xm_tail/XM_Q1 xm_td CK xm_tail/
