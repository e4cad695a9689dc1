* DQ driver, one pull-up stage and sixteen pull-down legs

.subckt txdrv g_pu g_tu g_td g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 pad vddq vss
Xout g_pu g_tu g_td pad vddq vss txout scale=1 rch=0
Xlegs g_pd0 g_pd1 g_pd2 g_pd3 g_pd4 g_pd5 g_pd6 pad vss pdleg legs=16
.ends txdrv
