GUIDOR catch-path leakage of each sunk loop cell at both ends of its window
.include fixture.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}

* put every pin at the window's bottom (level 0) or top (level 1)
Vlevel level 0 0
Bpin pin 0 V = 1.4 + V(level)*({vdd}-1.8)

* Give each cell its own VGN from 20 uA into eight diode-connected units, its own bias and the units
* of its output's group, with ENB low. Ammeters sit on the mirror drain and on the pin.
Iref_down 0 vgn_down 20u
xdiode_down vgn_down vgn_down 0 tb_units k=8
xbias_down vdd vbn_down vbp_down vcn_down vcp_down tb_bias
xcopy_down md_units_down vgn_down 0 tb_units k=8
Vm_md_down md_down md_units_down 0
Vm_pin_down pin pin_down 0
xdown vdd 0 vgn_down md_down pin_down g_down 0 vbn_down vbp_down vcn_down vcp_down gd_down

Iref_div1 0 vgn_div1 20u
xdiode_div1 vgn_div1 vgn_div1 0 tb_units k=8
xbias_div1 vdd vbn_div1 vbp_div1 vcn_div1 vcp_div1 tb_bias
xcopy_div1 md_units_div1 vgn_div1 0 tb_units k=4
Vm_md_div1 md_div1 md_units_div1 0
Vm_pin_div1 pin pin_div1 0
xdiv1 vdd 0 vgn_div1 md_div1 pin_div1 g_div1 0 vbn_div1 vbp_div1 vcn_div1 vcp_div1 gd_div1

Iref_div2 0 vgn_div2 20u
xdiode_div2 vgn_div2 vgn_div2 0 tb_units k=8
xbias_div2 vdd vbn_div2 vbp_div2 vcn_div2 vcp_div2 tb_bias
xcopy_div2 md_units_div2 vgn_div2 0 tb_units k=2
Vm_md_div2 md_div2 md_units_div2 0
Vm_pin_div2 pin pin_div2 0
xdiv2 vdd 0 vgn_div2 md_div2 pin_div2 g_div2 0 vbn_div2 vbp_div2 vcn_div2 vcp_div2 gd_div2

Iref_div3 0 vgn_div3 20u
xdiode_div3 vgn_div3 vgn_div3 0 tb_units k=8
xbias_div3 vdd vbn_div3 vbp_div3 vcn_div3 vcp_div3 tb_bias
xcopy_div3 md_units_div3 vgn_div3 0 tb_units k=1
Vm_md_div3 md_div3 md_units_div3 0
Vm_pin_div3 pin pin_div3 0
xdiv3 vdd 0 vgn_div3 md_div3 pin_div3 g_div3 0 vbn_div3 vbp_div3 vcn_div3 vcp_div3 gd_div3

.control
set wr_singlescale
set wr_vecnames

foreach level 0 1
  alter Vlevel dc = $level
  op
  let v_pin = v(pin)
  let md_gd_down = i(vm_md_down)
  let pin_gd_down = i(vm_pin_down)
  let md_gd_div1 = i(vm_md_div1)
  let pin_gd_div1 = i(vm_pin_div1)
  let md_gd_div2 = i(vm_md_div2)
  let pin_gd_div2 = i(vm_pin_div2)
  let md_gd_div3 = i(vm_md_div3)
  let pin_gd_div3 = i(vm_pin_div3)
  wrdata catch_leak_{$level}.dat v_pin md_gd_down pin_gd_down md_gd_div1 pin_gd_div1 md_gd_div2 pin_gd_div2 md_gd_div3 pin_gd_div3
end
.endc
.end
