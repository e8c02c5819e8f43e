* CHAIN PROBES
* ph from the divider, and the gap and output of clkgen's select latch
.save v(ph) v(xdut.xclkgen.gap) v(xdut.xclkgen.select)
* every OTA device's Vds and Vdsat
.save @n.xdut.xota.xtail.nsg13_lv_pmos[vds] @n.xdut.xota.xtail.nsg13_lv_pmos[vdss]
.save @n.xdut.xota.xinp.nsg13_lv_pmos[vds] @n.xdut.xota.xinp.nsg13_lv_pmos[vdss]
.save @n.xdut.xota.xinn.nsg13_lv_pmos[vds] @n.xdut.xota.xinn.nsg13_lv_pmos[vdss]
.save @n.xdut.xota.xsinkp.nsg13_lv_nmos[vds] @n.xdut.xota.xsinkp.nsg13_lv_nmos[vdss]
.save @n.xdut.xota.xsinkn.nsg13_lv_nmos[vds] @n.xdut.xota.xsinkn.nsg13_lv_nmos[vdss]
.save @n.xdut.xota.xcmp.nsg13_lv_nmos[vds] @n.xdut.xota.xcmp.nsg13_lv_nmos[vdss]
.save @n.xdut.xota.xcmn.nsg13_lv_nmos[vds] @n.xdut.xota.xcmn.nsg13_lv_nmos[vdss]
.save @n.xdut.xota.xncp.nsg13_lv_nmos[vds] @n.xdut.xota.xncp.nsg13_lv_nmos[vdss]
.save @n.xdut.xota.xncn.nsg13_lv_nmos[vds] @n.xdut.xota.xncn.nsg13_lv_nmos[vdss]
.save @n.xdut.xota.xpsp.nsg13_lv_pmos[vds] @n.xdut.xota.xpsp.nsg13_lv_pmos[vdss]
.save @n.xdut.xota.xpsn.nsg13_lv_pmos[vds] @n.xdut.xota.xpsn.nsg13_lv_pmos[vdss]
