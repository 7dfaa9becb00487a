* GUIDOR top level

.subckt guidor VDD VSS EN IREF ISRC20 ISNK20 ISNK10 ISNK5 ISNK2P5 md_wire=1

* buffer EN and hold every loop off while disabled
xstart VDD VSS EN ENI ENB VPROT GCOL GUP GDN G1 G2 G3 gd_start

* every unit on VGN: MNR takes the reference, the other groups copy it
xarray IREF MDC MDM MD1 MD2 MD3 VSS gd_array

* copy the reference into the up mirror and bias the amplifiers
xref VDD VSS IREF MDC ENI ENB VCOL GCOL VPROT VBN VBP VCN VCP gd_ref

* source the 20 uA copy
xup VDD VSS VCOL ISRC20 GUP VBN VBP gd_up

* sink the 20 uA copy
xdown VDD VSS IREF MDM ISNK20 GDN VPROT VBN VBP VCN VCP gd_down

* divide: 10 uA, 5 uA and 2.5 uA
xdiv1 VDD VSS IREF MD1 ISNK10 G1 VPROT VBN VBP VCN VCP gd_div1
xdiv2 VDD VSS IREF MD2 ISNK5 G2 VPROT VBN VBP VCN VCP gd_div2
xdiv3 VDD VSS IREF MD3 ISNK2P5 G3 VPROT VBN VBP VCN VCP gd_div3

* Load the wiring between the blocks with an estimate, because only the blocks are drawn. About 0.1 fF/um
* of Metal2 or Metal3 to the substrate and to neighbours: 1.5 mm of VGN, 0.5 mm of each mirror drain and
* 1 mm of each shared line. The loops and noise testbenches set md_wire to 3, an upper bound on the mirror
* drains until their routes are drawn.
CWVGN IREF VSS 150f
CWMDC MDC VSS {50f*md_wire}
CWMDM MDM VSS {50f*md_wire}
CWMD1 MD1 VSS {50f*md_wire}
CWMD2 MD2 VSS {50f*md_wire}
CWMD3 MD3 VSS {50f*md_wire}
CWVPROT VPROT VSS 100f
CWVBN VBN VSS 100f
CWVBP VBP VDD 100f
CWVCN VCN VSS 100f
CWVCP VCP VDD 100f
CWENB ENB VSS 100f
CWENI ENI VSS 100f

.ends guidor
