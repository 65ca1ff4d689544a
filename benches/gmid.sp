gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos
* ------------------------------------------------------------------------------
* gmid.sp -- gm/ID sweep template for kaza_quad/gmid.py
* ------------------------------------------------------------------------------

.lib {models}/cornerMOSlv.lib {mos_lib}
.temp {temp}
.option method=gear reltol=1e-4

* nmos, source and bulk at ground
vgn   gn  0  0
vdn   dn  0  {vds}
xmn   dn  gn 0 0  sg13_lv_nmos  w=10u  l={l_um}u  ng=1

* pmos, source and bulk at ground, so gate and drain sweep negative
vgp   gp  0  0
vdp   dp  0  -{vds}
xmp   dp  gp 0 0  sg13_lv_pmos  w=10u  l={l_um}u  ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds]
save @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgdol]
save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds]
save @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgdol]

dc vgn 0 1.2 0.005
wrdata {out_nmos} @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgdol]

dc vgp 0 -1.2 -0.005
wrdata {out_pmos} @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgdol]
.endc

.end
