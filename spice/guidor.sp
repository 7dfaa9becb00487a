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

* sink the 20 uA copy, each sunk loop with its own isolation cell
xdown VDD VSS IREF MDM ISNK20 GDN VBN VBP VCN VCP SDDN PGDN GSDN VCDN VBLDN gd_down
xisodn VDD VSS VPROT VBN ISNK20 SDDN PGDN GSDN VCDN VBLDN gd_isolate

* divide: 10 uA, 5 uA and 2.5 uA
xdiv1 VDD VSS IREF MD1 ISNK10 G1 VBN VBP VCN VCP SD1 PG1 GS1 VC1 VBL1 gd_div1
xiso1 VDD VSS VPROT VBN ISNK10 SD1 PG1 GS1 VC1 VBL1 gd_isolate
xdiv2 VDD VSS IREF MD2 ISNK5 G2 VBN VBP VCN VCP SD2 PG2 GS2 VC2 VBL2 gd_div2
xiso2 VDD VSS VPROT VBN ISNK5 SD2 PG2 GS2 VC2 VBL2 gd_isolate
xdiv3 VDD VSS IREF MD3 ISNK2P5 G3 VBN VBP VCN VCP SD3 PG3 GS3 VC3 VBL3 gd_div3
xiso3 VDD VSS VPROT VBN ISNK2P5 SD3 PG3 GS3 VC3 VBL3 gd_isolate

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

* Each isolation cell sits beside its loop, so the five lines between them are short: 0.2 mm each.
CWSDDN SDDN VSS 20f
CWPGDN PGDN VSS 20f
CWGSDN GSDN VSS 20f
CWVCDN VCDN VSS 20f
CWVBLDN VBLDN VDD 20f
CWSD1 SD1 VSS 20f
CWPG1 PG1 VSS 20f
CWGS1 GS1 VSS 20f
CWVC1 VC1 VSS 20f
CWVBL1 VBL1 VDD 20f
CWSD2 SD2 VSS 20f
CWPG2 PG2 VSS 20f
CWGS2 GS2 VSS 20f
CWVC2 VC2 VSS 20f
CWVBL2 VBL2 VDD 20f
CWSD3 SD3 VSS 20f
CWPG3 PG3 VSS 20f
CWGS3 GS3 VSS 20f
CWVC3 VC3 VSS 20f
CWVBL3 VBL3 VDD 20f

.ends guidor
