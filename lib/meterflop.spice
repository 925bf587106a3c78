* meterflop.spice: transistor netlists of the meterflop cells, from their xschem
* schematics (tclsh flow/views_lib.tcl, from build/<cell>/<cell>.sch.spice); sky130_fd_pr devices.

.subckt me_dcsl_xor2_1 A B CLK X X_N VPWR VPB VGND VNB
*.PININFO A:I B:I CLK:I X:O X_N:O VGND:B VNB:B VPB:B VPWR:B
XMINA_N AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINA_P VPWR A AN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMINB_N BN B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINB_P VPWR B BN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPRE_X VPWR CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPRE_XN VPWR CLK X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPL_X VPWR X_N X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPL_XN VPWR X X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMC_X X CLK c1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMC_XN X_N CLK c2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XML_X c1 X_N d1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XML_XN c2 X d2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_X_A d1 A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_X_B m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_X_AN d1 AN m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_X_BN m2 BN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_XN_A d2 A m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_XN_BN m3 BN VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_XN_AN d2 AN m4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMT_XN_B m4 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends

.subckt me_dcvsl_xor2_1 A B CLK X X_N VPWR VPB VGND VNB
*.PININFO A:I B:I CLK:I X:O X_N:O VGND:B VNB:B VPB:B VPWR:B
XMINA_N AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINA_P VPWR A AN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMINB_N BN B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINB_P VPWR B BN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPRE_X VPWR CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPRE_XN VPWR CLK X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPU_X VPWR X_N X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPU_XN VPWR X X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_X_B X B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_BN X_N BN n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_X_BN X BN n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_B X_N B n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_A n1 A f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_AN n2 AN f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMFOOT1 f1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMFOOT2 f2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
.ends

.subckt me_dlymon_1 A X VPWR VPB VGND VNB
*.PININFO A:I X:O VPWR:B VPB:B VGND:B VNB:B
XMN1A O1 A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN1B n1 A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1A p1 A O1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1B VPWR A p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN2 X O1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP2 VPWR O1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

.subckt me_edcvsl_xor2_1 A B CLK X X_N VPWR VPB VGND VNB
*.PININFO A:I B:I CLK:I X:O X_N:O VGND:B VNB:B VPB:B VPWR:B
XMINA_N AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINA_P VPWR A AN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMINB_N BN B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMINB_P VPWR B BN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPRE_X VPWR CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPRE_XN VPWR CLK X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMFB_X VPWR X_N X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMFB_XN VPWR X X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMSW X_N X N VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMT_A N A q1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMT_BN q1 BN f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMT_AN N AN q2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMT_B q2 B f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMFOOT f1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMR_XN X X_N m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMR_CLK m1 CLK m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMR_N m2 N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends

.subckt me_err4_1 A B C D CLK X X_N VPWR VPB VGND VNB
*.PININFO A:I B:I C:I D:I CLK:I X:O X_N:O VGND:B VNB:B VPB:B VPWR:B
XMINA_N AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINA_P VPWR A AN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMINB_N BN B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINB_P VPWR B BN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMINC_N CN C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMINC_P VPWR C CN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMIND_N DN D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMIND_P VPWR D DN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMN_X_AN X AN s1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_X_BN s1 BN s2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_X_CN s2 CN s3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_X_DN s3 DN f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMFOOT1 f1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_XN_A X_N A f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_XN_B X_N B f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_XN_C X_N C f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_XN_D X_N D f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMFOOT2 f2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMPRE_X VPWR CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPRE_XN VPWR CLK X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPU_X VPWR X_N X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPU_XN VPWR X X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

.subckt me_errlatch_1 E CLK CLR_B Q VPWR VPB VGND VNB
*.PININFO E:I CLK:I CLR_B:I Q:O VPWR:B VPB:B VGND:B VNB:B
XMPCLR VPWR CLR_B S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPKEEP VPWR Q S VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMNSETE S E a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMNSETC a CLK b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMNHOLD S Q b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNCLR b CLR_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMNOUT Q S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMPOUT1 VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.50 nf=1 m=1
XMPOUT2 VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.50 nf=1 m=1
.ends

.subckt me_npmix_xor2_1 A B CLK X X_N VPWR VPB VGND VNB
*.PININFO A:I B:I CLK:I X:O X_N:O VGND:B VNB:B VPB:B VPWR:B
XMPRE_X VPWR CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.545 nf=1 m=1
XMPRE_XN VPWR CLK X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.545 nf=1 m=1
XMKP_X VPWR X_N X VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMKP_XN VPWR X X_N VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMN_A n1 A f VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMP_A f A n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.545 nf=1 m=1
XMN_X_B X B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMP_XN_B n1 B X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.545 nf=1 m=1
XMN_XN_B X_N B n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.635 nf=1 m=1
XMP_X_B n2 B X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.545 nf=1 m=1
XMKN_X X X_N f VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMKN_XN X_N X f VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

.subckt me_ssdl_xor2_1 A B CLK X X_N VPWR VPB VGND VNB
*.PININFO A:I B:I CLK:I X:O X_N:O VGND:B VNB:B VPB:B VPWR:B
XMINA_N AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMINA_P VPWR A AN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMINB_N BN B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMINB_P VPWR B BN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMINC_N CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMINC_P VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMT_SX_B SX B n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMT_SX_BN SX BN n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMT_SXN_B SXN B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMT_SXN_BN SXN BN n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMT_A n1 A c1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMT_AN n2 AN c2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMSAMP1 c1 CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMSAMP2 c2 CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMPRE_SX VPWR CLK SX VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPRE_SXN VPWR CLK SXN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMSA_SX SX SXN TAIL VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMSA_SXN SXN SX TAIL VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMSET TAIL CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMKEEP_SX VPWR SXN SX VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMKEEP_SXN VPWR SX SXN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNX_S X SX mx VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMNX_C mx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMPX_S VPWR SX X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPX_C VPWR CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNXN_S X_N SXN mxn VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMNXN_C mxn CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMPXN_S VPWR SXN X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPXN_C VPWR CLK X_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

