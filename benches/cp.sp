Charge pump currents and mismatch with the output held

* SUPPLY
vdd vdd 0 {vdd}

* CP NARROW
ib_cpnup3 vdd ib_cpnup3 20u
ven_cpnup3 ens_cpnup3 0 {vdd}
ren_cpnup3 ens_cpnup3 en_cpnup3 50
vup_cpnup3 ups_cpnup3 0 {vdd}
rup_cpnup3 ups_cpnup3 up_cpnup3 50
vupb_cpnup3 upbs_cpnup3 0 0
rupb_cpnup3 upbs_cpnup3 upb_cpnup3 50
vdn_cpnup3 dns_cpnup3 0 0
rdn_cpnup3 dns_cpnup3 dn_cpnup3 50
vdnb_cpnup3 dnbs_cpnup3 0 {vdd}
rdnb_cpnup3 dnbs_cpnup3 dnb_cpnup3 50
vo_cpnup3 out_cpnup3 0 0.3
xcpnup3 vdd 0 ib_cpnup3 en_cpnup3 up_cpnup3 upb_cpnup3 dn_cpnup3 dnb_cpnup3 out_cpnup3 cp_narrow
ib_cpndn3 vdd ib_cpndn3 20u
ven_cpndn3 ens_cpndn3 0 {vdd}
ren_cpndn3 ens_cpndn3 en_cpndn3 50
vup_cpndn3 ups_cpndn3 0 0
rup_cpndn3 ups_cpndn3 up_cpndn3 50
vupb_cpndn3 upbs_cpndn3 0 {vdd}
rupb_cpndn3 upbs_cpndn3 upb_cpndn3 50
vdn_cpndn3 dns_cpndn3 0 {vdd}
rdn_cpndn3 dns_cpndn3 dn_cpndn3 50
vdnb_cpndn3 dnbs_cpndn3 0 0
rdnb_cpndn3 dnbs_cpndn3 dnb_cpndn3 50
vo_cpndn3 out_cpndn3 0 0.3
xcpndn3 vdd 0 ib_cpndn3 en_cpndn3 up_cpndn3 upb_cpndn3 dn_cpndn3 dnb_cpndn3 out_cpndn3 cp_narrow
ib_cpnoff3 vdd ib_cpnoff3 20u
ven_cpnoff3 ens_cpnoff3 0 0
ren_cpnoff3 ens_cpnoff3 en_cpnoff3 50
vup_cpnoff3 ups_cpnoff3 0 {vdd}
rup_cpnoff3 ups_cpnoff3 up_cpnoff3 50
vupb_cpnoff3 upbs_cpnoff3 0 0
rupb_cpnoff3 upbs_cpnoff3 upb_cpnoff3 50
vdn_cpnoff3 dns_cpnoff3 0 {vdd}
rdn_cpnoff3 dns_cpnoff3 dn_cpnoff3 50
vdnb_cpnoff3 dnbs_cpnoff3 0 0
rdnb_cpnoff3 dnbs_cpnoff3 dnb_cpnoff3 50
vo_cpnoff3 out_cpnoff3 0 0.3
xcpnoff3 vdd 0 ib_cpnoff3 en_cpnoff3 up_cpnoff3 upb_cpnoff3 dn_cpnoff3 dnb_cpnoff3 out_cpnoff3 cp_narrow

ib_cpnup6 vdd ib_cpnup6 20u
ven_cpnup6 ens_cpnup6 0 {vdd}
ren_cpnup6 ens_cpnup6 en_cpnup6 50
vup_cpnup6 ups_cpnup6 0 {vdd}
rup_cpnup6 ups_cpnup6 up_cpnup6 50
vupb_cpnup6 upbs_cpnup6 0 0
rupb_cpnup6 upbs_cpnup6 upb_cpnup6 50
vdn_cpnup6 dns_cpnup6 0 0
rdn_cpnup6 dns_cpnup6 dn_cpnup6 50
vdnb_cpnup6 dnbs_cpnup6 0 {vdd}
rdnb_cpnup6 dnbs_cpnup6 dnb_cpnup6 50
vo_cpnup6 out_cpnup6 0 0.6
xcpnup6 vdd 0 ib_cpnup6 en_cpnup6 up_cpnup6 upb_cpnup6 dn_cpnup6 dnb_cpnup6 out_cpnup6 cp_narrow
ib_cpndn6 vdd ib_cpndn6 20u
ven_cpndn6 ens_cpndn6 0 {vdd}
ren_cpndn6 ens_cpndn6 en_cpndn6 50
vup_cpndn6 ups_cpndn6 0 0
rup_cpndn6 ups_cpndn6 up_cpndn6 50
vupb_cpndn6 upbs_cpndn6 0 {vdd}
rupb_cpndn6 upbs_cpndn6 upb_cpndn6 50
vdn_cpndn6 dns_cpndn6 0 {vdd}
rdn_cpndn6 dns_cpndn6 dn_cpndn6 50
vdnb_cpndn6 dnbs_cpndn6 0 0
rdnb_cpndn6 dnbs_cpndn6 dnb_cpndn6 50
vo_cpndn6 out_cpndn6 0 0.6
xcpndn6 vdd 0 ib_cpndn6 en_cpndn6 up_cpndn6 upb_cpndn6 dn_cpndn6 dnb_cpndn6 out_cpndn6 cp_narrow
ib_cpnoff6 vdd ib_cpnoff6 20u
ven_cpnoff6 ens_cpnoff6 0 0
ren_cpnoff6 ens_cpnoff6 en_cpnoff6 50
vup_cpnoff6 ups_cpnoff6 0 {vdd}
rup_cpnoff6 ups_cpnoff6 up_cpnoff6 50
vupb_cpnoff6 upbs_cpnoff6 0 0
rupb_cpnoff6 upbs_cpnoff6 upb_cpnoff6 50
vdn_cpnoff6 dns_cpnoff6 0 {vdd}
rdn_cpnoff6 dns_cpnoff6 dn_cpnoff6 50
vdnb_cpnoff6 dnbs_cpnoff6 0 0
rdnb_cpnoff6 dnbs_cpnoff6 dnb_cpnoff6 50
vo_cpnoff6 out_cpnoff6 0 0.6
xcpnoff6 vdd 0 ib_cpnoff6 en_cpnoff6 up_cpnoff6 upb_cpnoff6 dn_cpnoff6 dnb_cpnoff6 out_cpnoff6 cp_narrow

ib_cpnup9 vdd ib_cpnup9 20u
ven_cpnup9 ens_cpnup9 0 {vdd}
ren_cpnup9 ens_cpnup9 en_cpnup9 50
vup_cpnup9 ups_cpnup9 0 {vdd}
rup_cpnup9 ups_cpnup9 up_cpnup9 50
vupb_cpnup9 upbs_cpnup9 0 0
rupb_cpnup9 upbs_cpnup9 upb_cpnup9 50
vdn_cpnup9 dns_cpnup9 0 0
rdn_cpnup9 dns_cpnup9 dn_cpnup9 50
vdnb_cpnup9 dnbs_cpnup9 0 {vdd}
rdnb_cpnup9 dnbs_cpnup9 dnb_cpnup9 50
vo_cpnup9 out_cpnup9 0 0.9
xcpnup9 vdd 0 ib_cpnup9 en_cpnup9 up_cpnup9 upb_cpnup9 dn_cpnup9 dnb_cpnup9 out_cpnup9 cp_narrow
ib_cpndn9 vdd ib_cpndn9 20u
ven_cpndn9 ens_cpndn9 0 {vdd}
ren_cpndn9 ens_cpndn9 en_cpndn9 50
vup_cpndn9 ups_cpndn9 0 0
rup_cpndn9 ups_cpndn9 up_cpndn9 50
vupb_cpndn9 upbs_cpndn9 0 {vdd}
rupb_cpndn9 upbs_cpndn9 upb_cpndn9 50
vdn_cpndn9 dns_cpndn9 0 {vdd}
rdn_cpndn9 dns_cpndn9 dn_cpndn9 50
vdnb_cpndn9 dnbs_cpndn9 0 0
rdnb_cpndn9 dnbs_cpndn9 dnb_cpndn9 50
vo_cpndn9 out_cpndn9 0 0.9
xcpndn9 vdd 0 ib_cpndn9 en_cpndn9 up_cpndn9 upb_cpndn9 dn_cpndn9 dnb_cpndn9 out_cpndn9 cp_narrow
ib_cpnoff9 vdd ib_cpnoff9 20u
ven_cpnoff9 ens_cpnoff9 0 0
ren_cpnoff9 ens_cpnoff9 en_cpnoff9 50
vup_cpnoff9 ups_cpnoff9 0 {vdd}
rup_cpnoff9 ups_cpnoff9 up_cpnoff9 50
vupb_cpnoff9 upbs_cpnoff9 0 0
rupb_cpnoff9 upbs_cpnoff9 upb_cpnoff9 50
vdn_cpnoff9 dns_cpnoff9 0 {vdd}
rdn_cpnoff9 dns_cpnoff9 dn_cpnoff9 50
vdnb_cpnoff9 dnbs_cpnoff9 0 0
rdnb_cpnoff9 dnbs_cpnoff9 dnb_cpnoff9 50
vo_cpnoff9 out_cpnoff9 0 0.9
xcpnoff9 vdd 0 ib_cpnoff9 en_cpnoff9 up_cpnoff9 upb_cpnoff9 dn_cpnoff9 dnb_cpnoff9 out_cpnoff9 cp_narrow

* CP WIDE
ib_cpwup3 vdd ib_cpwup3 20u
ven_cpwup3 ens_cpwup3 0 {vdd}
ren_cpwup3 ens_cpwup3 en_cpwup3 50
vup_cpwup3 ups_cpwup3 0 {vdd}
rup_cpwup3 ups_cpwup3 up_cpwup3 50
vupb_cpwup3 upbs_cpwup3 0 0
rupb_cpwup3 upbs_cpwup3 upb_cpwup3 50
vdn_cpwup3 dns_cpwup3 0 0
rdn_cpwup3 dns_cpwup3 dn_cpwup3 50
vdnb_cpwup3 dnbs_cpwup3 0 {vdd}
rdnb_cpwup3 dnbs_cpwup3 dnb_cpwup3 50
vo_cpwup3 out_cpwup3 0 0.3
xcpwup3 vdd 0 ib_cpwup3 en_cpwup3 up_cpwup3 upb_cpwup3 dn_cpwup3 dnb_cpwup3 out_cpwup3 cp_wide
ib_cpwdn3 vdd ib_cpwdn3 20u
ven_cpwdn3 ens_cpwdn3 0 {vdd}
ren_cpwdn3 ens_cpwdn3 en_cpwdn3 50
vup_cpwdn3 ups_cpwdn3 0 0
rup_cpwdn3 ups_cpwdn3 up_cpwdn3 50
vupb_cpwdn3 upbs_cpwdn3 0 {vdd}
rupb_cpwdn3 upbs_cpwdn3 upb_cpwdn3 50
vdn_cpwdn3 dns_cpwdn3 0 {vdd}
rdn_cpwdn3 dns_cpwdn3 dn_cpwdn3 50
vdnb_cpwdn3 dnbs_cpwdn3 0 0
rdnb_cpwdn3 dnbs_cpwdn3 dnb_cpwdn3 50
vo_cpwdn3 out_cpwdn3 0 0.3
xcpwdn3 vdd 0 ib_cpwdn3 en_cpwdn3 up_cpwdn3 upb_cpwdn3 dn_cpwdn3 dnb_cpwdn3 out_cpwdn3 cp_wide
ib_cpwoff3 vdd ib_cpwoff3 20u
ven_cpwoff3 ens_cpwoff3 0 0
ren_cpwoff3 ens_cpwoff3 en_cpwoff3 50
vup_cpwoff3 ups_cpwoff3 0 {vdd}
rup_cpwoff3 ups_cpwoff3 up_cpwoff3 50
vupb_cpwoff3 upbs_cpwoff3 0 0
rupb_cpwoff3 upbs_cpwoff3 upb_cpwoff3 50
vdn_cpwoff3 dns_cpwoff3 0 {vdd}
rdn_cpwoff3 dns_cpwoff3 dn_cpwoff3 50
vdnb_cpwoff3 dnbs_cpwoff3 0 0
rdnb_cpwoff3 dnbs_cpwoff3 dnb_cpwoff3 50
vo_cpwoff3 out_cpwoff3 0 0.3
xcpwoff3 vdd 0 ib_cpwoff3 en_cpwoff3 up_cpwoff3 upb_cpwoff3 dn_cpwoff3 dnb_cpwoff3 out_cpwoff3 cp_wide

ib_cpwup6 vdd ib_cpwup6 20u
ven_cpwup6 ens_cpwup6 0 {vdd}
ren_cpwup6 ens_cpwup6 en_cpwup6 50
vup_cpwup6 ups_cpwup6 0 {vdd}
rup_cpwup6 ups_cpwup6 up_cpwup6 50
vupb_cpwup6 upbs_cpwup6 0 0
rupb_cpwup6 upbs_cpwup6 upb_cpwup6 50
vdn_cpwup6 dns_cpwup6 0 0
rdn_cpwup6 dns_cpwup6 dn_cpwup6 50
vdnb_cpwup6 dnbs_cpwup6 0 {vdd}
rdnb_cpwup6 dnbs_cpwup6 dnb_cpwup6 50
vo_cpwup6 out_cpwup6 0 0.6
xcpwup6 vdd 0 ib_cpwup6 en_cpwup6 up_cpwup6 upb_cpwup6 dn_cpwup6 dnb_cpwup6 out_cpwup6 cp_wide
ib_cpwdn6 vdd ib_cpwdn6 20u
ven_cpwdn6 ens_cpwdn6 0 {vdd}
ren_cpwdn6 ens_cpwdn6 en_cpwdn6 50
vup_cpwdn6 ups_cpwdn6 0 0
rup_cpwdn6 ups_cpwdn6 up_cpwdn6 50
vupb_cpwdn6 upbs_cpwdn6 0 {vdd}
rupb_cpwdn6 upbs_cpwdn6 upb_cpwdn6 50
vdn_cpwdn6 dns_cpwdn6 0 {vdd}
rdn_cpwdn6 dns_cpwdn6 dn_cpwdn6 50
vdnb_cpwdn6 dnbs_cpwdn6 0 0
rdnb_cpwdn6 dnbs_cpwdn6 dnb_cpwdn6 50
vo_cpwdn6 out_cpwdn6 0 0.6
xcpwdn6 vdd 0 ib_cpwdn6 en_cpwdn6 up_cpwdn6 upb_cpwdn6 dn_cpwdn6 dnb_cpwdn6 out_cpwdn6 cp_wide
ib_cpwoff6 vdd ib_cpwoff6 20u
ven_cpwoff6 ens_cpwoff6 0 0
ren_cpwoff6 ens_cpwoff6 en_cpwoff6 50
vup_cpwoff6 ups_cpwoff6 0 {vdd}
rup_cpwoff6 ups_cpwoff6 up_cpwoff6 50
vupb_cpwoff6 upbs_cpwoff6 0 0
rupb_cpwoff6 upbs_cpwoff6 upb_cpwoff6 50
vdn_cpwoff6 dns_cpwoff6 0 {vdd}
rdn_cpwoff6 dns_cpwoff6 dn_cpwoff6 50
vdnb_cpwoff6 dnbs_cpwoff6 0 0
rdnb_cpwoff6 dnbs_cpwoff6 dnb_cpwoff6 50
vo_cpwoff6 out_cpwoff6 0 0.6
xcpwoff6 vdd 0 ib_cpwoff6 en_cpwoff6 up_cpwoff6 upb_cpwoff6 dn_cpwoff6 dnb_cpwoff6 out_cpwoff6 cp_wide

ib_cpwup9 vdd ib_cpwup9 20u
ven_cpwup9 ens_cpwup9 0 {vdd}
ren_cpwup9 ens_cpwup9 en_cpwup9 50
vup_cpwup9 ups_cpwup9 0 {vdd}
rup_cpwup9 ups_cpwup9 up_cpwup9 50
vupb_cpwup9 upbs_cpwup9 0 0
rupb_cpwup9 upbs_cpwup9 upb_cpwup9 50
vdn_cpwup9 dns_cpwup9 0 0
rdn_cpwup9 dns_cpwup9 dn_cpwup9 50
vdnb_cpwup9 dnbs_cpwup9 0 {vdd}
rdnb_cpwup9 dnbs_cpwup9 dnb_cpwup9 50
vo_cpwup9 out_cpwup9 0 0.9
xcpwup9 vdd 0 ib_cpwup9 en_cpwup9 up_cpwup9 upb_cpwup9 dn_cpwup9 dnb_cpwup9 out_cpwup9 cp_wide
ib_cpwdn9 vdd ib_cpwdn9 20u
ven_cpwdn9 ens_cpwdn9 0 {vdd}
ren_cpwdn9 ens_cpwdn9 en_cpwdn9 50
vup_cpwdn9 ups_cpwdn9 0 0
rup_cpwdn9 ups_cpwdn9 up_cpwdn9 50
vupb_cpwdn9 upbs_cpwdn9 0 {vdd}
rupb_cpwdn9 upbs_cpwdn9 upb_cpwdn9 50
vdn_cpwdn9 dns_cpwdn9 0 {vdd}
rdn_cpwdn9 dns_cpwdn9 dn_cpwdn9 50
vdnb_cpwdn9 dnbs_cpwdn9 0 0
rdnb_cpwdn9 dnbs_cpwdn9 dnb_cpwdn9 50
vo_cpwdn9 out_cpwdn9 0 0.9
xcpwdn9 vdd 0 ib_cpwdn9 en_cpwdn9 up_cpwdn9 upb_cpwdn9 dn_cpwdn9 dnb_cpwdn9 out_cpwdn9 cp_wide
ib_cpwoff9 vdd ib_cpwoff9 20u
ven_cpwoff9 ens_cpwoff9 0 0
ren_cpwoff9 ens_cpwoff9 en_cpwoff9 50
vup_cpwoff9 ups_cpwoff9 0 {vdd}
rup_cpwoff9 ups_cpwoff9 up_cpwoff9 50
vupb_cpwoff9 upbs_cpwoff9 0 0
rupb_cpwoff9 upbs_cpwoff9 upb_cpwoff9 50
vdn_cpwoff9 dns_cpwoff9 0 {vdd}
rdn_cpwoff9 dns_cpwoff9 dn_cpwoff9 50
vdnb_cpwoff9 dnbs_cpwoff9 0 0
rdnb_cpwoff9 dnbs_cpwoff9 dnb_cpwoff9 50
vo_cpwoff9 out_cpwoff9 0 0.9
xcpwoff9 vdd 0 ib_cpwoff9 en_cpwoff9 up_cpwoff9 upb_cpwoff9 dn_cpwoff9 dnb_cpwoff9 out_cpwoff9 cp_wide

.control
op
let cpn_iup3 = i(vo_cpnup3)*1e6
let cpn_idn3 = -i(vo_cpndn3)*1e6
let cpn_mm3 = 200*abs(cpn_iup3-cpn_idn3)/(cpn_iup3+cpn_idn3)
let cpn_leak3 = abs(i(vo_cpnoff3))*1e9
let cpn_iup6 = i(vo_cpnup6)*1e6
let cpn_idn6 = -i(vo_cpndn6)*1e6
let cpn_mm6 = 200*abs(cpn_iup6-cpn_idn6)/(cpn_iup6+cpn_idn6)
let cpn_leak6 = abs(i(vo_cpnoff6))*1e9
let cpn_iup9 = i(vo_cpnup9)*1e6
let cpn_idn9 = -i(vo_cpndn9)*1e6
let cpn_mm9 = 200*abs(cpn_iup9-cpn_idn9)/(cpn_iup9+cpn_idn9)
let cpn_leak9 = abs(i(vo_cpnoff9))*1e9
let cpn_mismatch_pct = max(cpn_mm3, max(cpn_mm6, cpn_mm9))
let cpn_iup_ua = cpn_iup6
let cpn_idn_ua = cpn_idn6
let cpw_iup3 = i(vo_cpwup3)*1e6
let cpw_idn3 = -i(vo_cpwdn3)*1e6
let cpw_mm3 = 200*abs(cpw_iup3-cpw_idn3)/(cpw_iup3+cpw_idn3)
let cpw_leak3 = abs(i(vo_cpwoff3))*1e9
let cpw_iup6 = i(vo_cpwup6)*1e6
let cpw_idn6 = -i(vo_cpwdn6)*1e6
let cpw_mm6 = 200*abs(cpw_iup6-cpw_idn6)/(cpw_iup6+cpw_idn6)
let cpw_leak6 = abs(i(vo_cpwoff6))*1e9
let cpw_iup9 = i(vo_cpwup9)*1e6
let cpw_idn9 = -i(vo_cpwdn9)*1e6
let cpw_mm9 = 200*abs(cpw_iup9-cpw_idn9)/(cpw_iup9+cpw_idn9)
let cpw_leak9 = abs(i(vo_cpwoff9))*1e9
let cpw_mismatch_pct = max(cpw_mm3, max(cpw_mm6, cpw_mm9))
let cpw_iup_ua = cpw_iup6
let cpw_idn_ua = cpw_idn6
let cp_off_leak_na = max(max(cpn_leak3, max(cpn_leak6, cpn_leak9)), max(cpw_leak3, max(cpw_leak6, cpw_leak9)))
let vhi = v(vdd)
let vhi = max(vhi, v(out_cpnup3))
let vhi = max(vhi, v(xcpnup3.np))
let vhi = max(vhi, v(xcpnup3.nn))
let vhi = max(vhi, v(xcpnup3.dummy))
let vhi = max(vhi, v(xcpnup3.vbp))
let vhi = max(vhi, v(xcpnup3.rep))
let vhi = max(vhi, v(out_cpnup6))
let vhi = max(vhi, v(xcpnup6.np))
let vhi = max(vhi, v(xcpnup6.nn))
let vhi = max(vhi, v(xcpnup6.dummy))
let vhi = max(vhi, v(xcpnup6.vbp))
let vhi = max(vhi, v(xcpnup6.rep))
let vhi = max(vhi, v(out_cpnup9))
let vhi = max(vhi, v(xcpnup9.np))
let vhi = max(vhi, v(xcpnup9.nn))
let vhi = max(vhi, v(xcpnup9.dummy))
let vhi = max(vhi, v(xcpnup9.vbp))
let vhi = max(vhi, v(xcpnup9.rep))
let vhi = max(vhi, v(out_cpndn3))
let vhi = max(vhi, v(xcpndn3.np))
let vhi = max(vhi, v(xcpndn3.nn))
let vhi = max(vhi, v(xcpndn3.dummy))
let vhi = max(vhi, v(xcpndn3.vbp))
let vhi = max(vhi, v(xcpndn3.rep))
let vhi = max(vhi, v(out_cpndn6))
let vhi = max(vhi, v(xcpndn6.np))
let vhi = max(vhi, v(xcpndn6.nn))
let vhi = max(vhi, v(xcpndn6.dummy))
let vhi = max(vhi, v(xcpndn6.vbp))
let vhi = max(vhi, v(xcpndn6.rep))
let vhi = max(vhi, v(out_cpndn9))
let vhi = max(vhi, v(xcpndn9.np))
let vhi = max(vhi, v(xcpndn9.nn))
let vhi = max(vhi, v(xcpndn9.dummy))
let vhi = max(vhi, v(xcpndn9.vbp))
let vhi = max(vhi, v(xcpndn9.rep))
let vhi = max(vhi, v(out_cpnoff3))
let vhi = max(vhi, v(xcpnoff3.np))
let vhi = max(vhi, v(xcpnoff3.nn))
let vhi = max(vhi, v(xcpnoff3.dummy))
let vhi = max(vhi, v(xcpnoff3.vbp))
let vhi = max(vhi, v(xcpnoff3.rep))
let vhi = max(vhi, v(out_cpnoff6))
let vhi = max(vhi, v(xcpnoff6.np))
let vhi = max(vhi, v(xcpnoff6.nn))
let vhi = max(vhi, v(xcpnoff6.dummy))
let vhi = max(vhi, v(xcpnoff6.vbp))
let vhi = max(vhi, v(xcpnoff6.rep))
let vhi = max(vhi, v(out_cpnoff9))
let vhi = max(vhi, v(xcpnoff9.np))
let vhi = max(vhi, v(xcpnoff9.nn))
let vhi = max(vhi, v(xcpnoff9.dummy))
let vhi = max(vhi, v(xcpnoff9.vbp))
let vhi = max(vhi, v(xcpnoff9.rep))
let vhi = max(vhi, v(out_cpwup3))
let vhi = max(vhi, v(xcpwup3.np))
let vhi = max(vhi, v(xcpwup3.nn))
let vhi = max(vhi, v(xcpwup3.dummy))
let vhi = max(vhi, v(xcpwup3.vbp))
let vhi = max(vhi, v(xcpwup3.rep))
let vhi = max(vhi, v(out_cpwup6))
let vhi = max(vhi, v(xcpwup6.np))
let vhi = max(vhi, v(xcpwup6.nn))
let vhi = max(vhi, v(xcpwup6.dummy))
let vhi = max(vhi, v(xcpwup6.vbp))
let vhi = max(vhi, v(xcpwup6.rep))
let vhi = max(vhi, v(out_cpwup9))
let vhi = max(vhi, v(xcpwup9.np))
let vhi = max(vhi, v(xcpwup9.nn))
let vhi = max(vhi, v(xcpwup9.dummy))
let vhi = max(vhi, v(xcpwup9.vbp))
let vhi = max(vhi, v(xcpwup9.rep))
let vhi = max(vhi, v(out_cpwdn3))
let vhi = max(vhi, v(xcpwdn3.np))
let vhi = max(vhi, v(xcpwdn3.nn))
let vhi = max(vhi, v(xcpwdn3.dummy))
let vhi = max(vhi, v(xcpwdn3.vbp))
let vhi = max(vhi, v(xcpwdn3.rep))
let vhi = max(vhi, v(out_cpwdn6))
let vhi = max(vhi, v(xcpwdn6.np))
let vhi = max(vhi, v(xcpwdn6.nn))
let vhi = max(vhi, v(xcpwdn6.dummy))
let vhi = max(vhi, v(xcpwdn6.vbp))
let vhi = max(vhi, v(xcpwdn6.rep))
let vhi = max(vhi, v(out_cpwdn9))
let vhi = max(vhi, v(xcpwdn9.np))
let vhi = max(vhi, v(xcpwdn9.nn))
let vhi = max(vhi, v(xcpwdn9.dummy))
let vhi = max(vhi, v(xcpwdn9.vbp))
let vhi = max(vhi, v(xcpwdn9.rep))
let vhi = max(vhi, v(out_cpwoff3))
let vhi = max(vhi, v(xcpwoff3.np))
let vhi = max(vhi, v(xcpwoff3.nn))
let vhi = max(vhi, v(xcpwoff3.dummy))
let vhi = max(vhi, v(xcpwoff3.vbp))
let vhi = max(vhi, v(xcpwoff3.rep))
let vhi = max(vhi, v(out_cpwoff6))
let vhi = max(vhi, v(xcpwoff6.np))
let vhi = max(vhi, v(xcpwoff6.nn))
let vhi = max(vhi, v(xcpwoff6.dummy))
let vhi = max(vhi, v(xcpwoff6.vbp))
let vhi = max(vhi, v(xcpwoff6.rep))
let vhi = max(vhi, v(out_cpwoff9))
let vhi = max(vhi, v(xcpwoff9.np))
let vhi = max(vhi, v(xcpwoff9.nn))
let vhi = max(vhi, v(xcpwoff9.dummy))
let vhi = max(vhi, v(xcpwoff9.vbp))
let vhi = max(vhi, v(xcpwoff9.rep))
let vlo = 0*v(vdd)
let vlo = min(vlo, v(out_cpnup3))
let vlo = min(vlo, v(xcpnup3.np))
let vlo = min(vlo, v(xcpnup3.nn))
let vlo = min(vlo, v(xcpnup3.dummy))
let vlo = min(vlo, v(xcpnup3.vbp))
let vlo = min(vlo, v(xcpnup3.rep))
let vlo = min(vlo, v(out_cpnup6))
let vlo = min(vlo, v(xcpnup6.np))
let vlo = min(vlo, v(xcpnup6.nn))
let vlo = min(vlo, v(xcpnup6.dummy))
let vlo = min(vlo, v(xcpnup6.vbp))
let vlo = min(vlo, v(xcpnup6.rep))
let vlo = min(vlo, v(out_cpnup9))
let vlo = min(vlo, v(xcpnup9.np))
let vlo = min(vlo, v(xcpnup9.nn))
let vlo = min(vlo, v(xcpnup9.dummy))
let vlo = min(vlo, v(xcpnup9.vbp))
let vlo = min(vlo, v(xcpnup9.rep))
let vlo = min(vlo, v(out_cpndn3))
let vlo = min(vlo, v(xcpndn3.np))
let vlo = min(vlo, v(xcpndn3.nn))
let vlo = min(vlo, v(xcpndn3.dummy))
let vlo = min(vlo, v(xcpndn3.vbp))
let vlo = min(vlo, v(xcpndn3.rep))
let vlo = min(vlo, v(out_cpndn6))
let vlo = min(vlo, v(xcpndn6.np))
let vlo = min(vlo, v(xcpndn6.nn))
let vlo = min(vlo, v(xcpndn6.dummy))
let vlo = min(vlo, v(xcpndn6.vbp))
let vlo = min(vlo, v(xcpndn6.rep))
let vlo = min(vlo, v(out_cpndn9))
let vlo = min(vlo, v(xcpndn9.np))
let vlo = min(vlo, v(xcpndn9.nn))
let vlo = min(vlo, v(xcpndn9.dummy))
let vlo = min(vlo, v(xcpndn9.vbp))
let vlo = min(vlo, v(xcpndn9.rep))
let vlo = min(vlo, v(out_cpnoff3))
let vlo = min(vlo, v(xcpnoff3.np))
let vlo = min(vlo, v(xcpnoff3.nn))
let vlo = min(vlo, v(xcpnoff3.dummy))
let vlo = min(vlo, v(xcpnoff3.vbp))
let vlo = min(vlo, v(xcpnoff3.rep))
let vlo = min(vlo, v(out_cpnoff6))
let vlo = min(vlo, v(xcpnoff6.np))
let vlo = min(vlo, v(xcpnoff6.nn))
let vlo = min(vlo, v(xcpnoff6.dummy))
let vlo = min(vlo, v(xcpnoff6.vbp))
let vlo = min(vlo, v(xcpnoff6.rep))
let vlo = min(vlo, v(out_cpnoff9))
let vlo = min(vlo, v(xcpnoff9.np))
let vlo = min(vlo, v(xcpnoff9.nn))
let vlo = min(vlo, v(xcpnoff9.dummy))
let vlo = min(vlo, v(xcpnoff9.vbp))
let vlo = min(vlo, v(xcpnoff9.rep))
let vlo = min(vlo, v(out_cpwup3))
let vlo = min(vlo, v(xcpwup3.np))
let vlo = min(vlo, v(xcpwup3.nn))
let vlo = min(vlo, v(xcpwup3.dummy))
let vlo = min(vlo, v(xcpwup3.vbp))
let vlo = min(vlo, v(xcpwup3.rep))
let vlo = min(vlo, v(out_cpwup6))
let vlo = min(vlo, v(xcpwup6.np))
let vlo = min(vlo, v(xcpwup6.nn))
let vlo = min(vlo, v(xcpwup6.dummy))
let vlo = min(vlo, v(xcpwup6.vbp))
let vlo = min(vlo, v(xcpwup6.rep))
let vlo = min(vlo, v(out_cpwup9))
let vlo = min(vlo, v(xcpwup9.np))
let vlo = min(vlo, v(xcpwup9.nn))
let vlo = min(vlo, v(xcpwup9.dummy))
let vlo = min(vlo, v(xcpwup9.vbp))
let vlo = min(vlo, v(xcpwup9.rep))
let vlo = min(vlo, v(out_cpwdn3))
let vlo = min(vlo, v(xcpwdn3.np))
let vlo = min(vlo, v(xcpwdn3.nn))
let vlo = min(vlo, v(xcpwdn3.dummy))
let vlo = min(vlo, v(xcpwdn3.vbp))
let vlo = min(vlo, v(xcpwdn3.rep))
let vlo = min(vlo, v(out_cpwdn6))
let vlo = min(vlo, v(xcpwdn6.np))
let vlo = min(vlo, v(xcpwdn6.nn))
let vlo = min(vlo, v(xcpwdn6.dummy))
let vlo = min(vlo, v(xcpwdn6.vbp))
let vlo = min(vlo, v(xcpwdn6.rep))
let vlo = min(vlo, v(out_cpwdn9))
let vlo = min(vlo, v(xcpwdn9.np))
let vlo = min(vlo, v(xcpwdn9.nn))
let vlo = min(vlo, v(xcpwdn9.dummy))
let vlo = min(vlo, v(xcpwdn9.vbp))
let vlo = min(vlo, v(xcpwdn9.rep))
let vlo = min(vlo, v(out_cpwoff3))
let vlo = min(vlo, v(xcpwoff3.np))
let vlo = min(vlo, v(xcpwoff3.nn))
let vlo = min(vlo, v(xcpwoff3.dummy))
let vlo = min(vlo, v(xcpwoff3.vbp))
let vlo = min(vlo, v(xcpwoff3.rep))
let vlo = min(vlo, v(out_cpwoff6))
let vlo = min(vlo, v(xcpwoff6.np))
let vlo = min(vlo, v(xcpwoff6.nn))
let vlo = min(vlo, v(xcpwoff6.dummy))
let vlo = min(vlo, v(xcpwoff6.vbp))
let vlo = min(vlo, v(xcpwoff6.rep))
let vlo = min(vlo, v(out_cpwoff9))
let vlo = min(vlo, v(xcpwoff9.np))
let vlo = min(vlo, v(xcpwoff9.nn))
let vlo = min(vlo, v(xcpwoff9.dummy))
let vlo = min(vlo, v(xcpwoff9.vbp))
let vlo = min(vlo, v(xcpwoff9.rep))
let lv_vmax_v = vhi - vlo
print cpn_mismatch_pct
print cpn_iup_ua
print cpn_idn_ua
print cpw_mismatch_pct
print cpw_iup_ua
print cpw_idn_ua
print cp_off_leak_na
print lv_vmax_v
.endc

.end
