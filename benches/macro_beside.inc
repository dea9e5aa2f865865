* the branch macro as xbranch, fed as the pair in the same deck, on its own supply and reference
.include ../circuits/taiquad.sp

vdd_b vdd_b 0 {vdd}
iref_b vdd_b ibias_b 50u

vrfba_p srcb_a_p 0 sin(0 {arf} 5.3g)
vrfbb_p srcb_rf_p srcb_a_p sin(0 {arf} 5.15g)
vrfba_n srcb_a_n 0 sin(0 {-arf} 5.3g)
vrfbb_n srcb_rf_n srcb_a_n sin(0 {-arf} 5.15g)
rsb_rf_p srcb_rf_p rfb_p 50
rsb_rf_n srcb_rf_n rfb_n 50

vloba_p srcb_l_p 0 sin(0 {alo} 5.25g)
vlobb_p srcb_lo_p srcb_l_p sin(0 {alo3} 15.75g)
vloba_n srcb_l_n 0 sin(0 {-alo} 5.25g)
vlobb_n srcb_lo_n srcb_l_n sin(0 {-alo3} 15.75g)
rsb_lo_p srcb_lo_p lob_p 50
rsb_lo_n srcb_lo_n lob_n 50

vctlb_on ctlb_hi 0 {vdd}
vctlb_off ctlb_lo 0 0
xbranch vdd_b 0 ibias_b rfb_p rfb_n lob_p lob_n outb_p outb_n
+ ctlb_hi ctlb_lo ctlb_lo ctlb_lo ctlb_lo ctlb_lo ctlb_lo ctlb_lo
+ ctlb_lo ctlb_lo ctlb_lo ctlb_lo ctlb_lo ctlb_hi decision_b taiquad
.nodeset v(xbranch.decision_raw)=0 v(xbranch.xcmp.decision_n)={vdd}

xclb_p outb_p 0 cap_cmim w=25.8u l=25.8u
xclb_n outb_n 0 cap_cmim w=25.8u l=25.8u
xrbbb outb_p outb_n 0 rppd w=0.5u l=19.2u
