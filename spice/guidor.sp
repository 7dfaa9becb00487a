* GUIDOR top level

.subckt guidor VDD VSS EN IREF ISRC20 ISNK20 ISNK10 ISNK5 ISNK2P5

* buffer EN and hold every loop off while disabled
xstart VDD VSS EN ENI ENB VPROT GCOL GUP GDN G1 G2 G3 gd_start

* copy the reference into the up mirror and bias the amplifiers
xref VDD VSS IREF ENI ENB VCOL GCOL VPROT VBN VBP VCN VCP gd_ref

* source the 20 uA copy
xup VDD VSS VCOL ISRC20 GUP VBN VBP gd_up

* sink the 20 uA copy
xdown VDD VSS IREF ISNK20 GDN VPROT VBN VBP VCN VCP gd_down

* divide: MNR with the 10 uA half, then 5 uA and 2.5 uA
xdiv1 VDD VSS IREF ISNK10 G1 VPROT VBN VBP VCN VCP gd_div1
xdiv2 VDD VSS IREF ISNK5 G2 VPROT VBN VBP VCN VCP gd_div2
xdiv3 VDD VSS IREF ISNK2P5 G3 VPROT VBN VBP VCN VCP gd_div3

.ends guidor
