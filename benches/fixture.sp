* GUIDOR testbench fixture

* load a pin through a closed transmission gate, 5 pF and 1 kOhm to the bench voltage
.subckt tb_load pin vb gn gp vdd short
XMN pin gn nd 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMP pin gp nd vdd sg13_hv_pmos w=20u l=0.4u ng=4
XC nd 0 cap_cmim w=57.7u l=57.7u
XR nd vb 0 rppd w=2u l=7.47u b=0

* add 10 Ohm beside the 1 kOhm while the selector is at 1 V
Bshort nd vb I = V(short)*(V(nd) - V(vb))/10
.ends tb_load

* drive the reference and the enable, and load every output, with an ammeter on every pin
.subckt tb_fixture vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_isnk10 sw swb sw_src swb_src short_isnk10

* feed the reference current with 1 MOhm and 2 pF, measured at the pin
Iref 0 ref_net dc 20u
XRref ref_net 0 0 rhigh w=1u l=676u b=0
XCref ref_net 0 cap_cmim w=36.5u l=36.5u
Vm_iref ref_net iref 0

* drive EN through 1 kOhm
XRen en_drv en 0 rppd w=2u l=7.47u b=0

* load the sourced output through a switch that the bench can open
Vm_isrc20 isrc20 ld_isrc20 0
Xld_isrc20 ld_isrc20 vb_src sw_src swb_src vdd 0 tb_load

* load the sunk outputs, the 20 uA one through a switch that the bench can open and the
* 10 uA one from its own bench voltage, through a near short when the bench selects it
Vm_isnk20 ld_isnk20 isnk20 0
Xld_isnk20 ld_isnk20 vb_snk sw swb vdd 0 tb_load
Vm_isnk10 ld_isnk10 isnk10 0
Xld_isnk10 ld_isnk10 vb_isnk10 vdd 0 vdd short_isnk10 tb_load
Vm_isnk5 ld_isnk5 isnk5 0
Xld_isnk5 ld_isnk5 vb_snk vdd 0 vdd 0 tb_load
Vm_isnk2p5 ld_isnk2p5 isnk2p5 0
Xld_isnk2p5 ld_isnk2p5 vb_snk vdd 0 vdd 0 tb_load
.ends tb_fixture

* bias a lone block as the reference cell does, from a 5 uA bench current
.subckt tb_bias vdd vbn vbp vcn vcp
Ibias vbp 0 5u
XMBP vbp vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMBPN vbn vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMBN vbn vbn 0 0 sg13_hv_nmos w=8u l=4u ng=1
XMBPC vcn vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMBC vcn vcn 0 0 sg13_hv_nmos w=1u l=4u ng=1
XMBNC vcp vbn 0 0 sg13_hv_nmos w=8u l=4u ng=1
XMBCP vcp vcp vdd vdd sg13_hv_pmos w=6u l=4u ng=1
.ends tb_bias

* stand in for a group of k array units on VGN, for the benches of one loop cell alone: each of the three
* series devices is k units' fingers side by side, 10 um wide each as in the array
.subckt tb_units drain gate source k=1
XA drain gate inner1 source sg13_hv_nmos w={30u*k} l=10u ng={3*k}
XB inner1 gate inner2 source sg13_hv_nmos w={30u*k} l=10u ng={3*k}
XC inner2 gate source source sg13_hv_nmos w={30u*k} l=10u ng={3*k}
.ends tb_units
