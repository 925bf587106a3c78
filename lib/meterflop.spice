* meterflop.spice: transistor netlists of the meterflop cells, from their xschem
* schematics (tclsh flow/views_lib.tcl, from build/<cell>/<cell>.sch.spice); sky130_fd_pr devices.

.subckt me_canary_1 CLK D Q WARN VPWR VPB VGND VNB
*.PININFO CLK:I D:I Q:O WARN:O VPWR:B VPB:B VGND:B VNB:B
XMN_CKBB CLKBB CLKB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKBB VPWR CLKB CLKBB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_CKB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKB VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_MIN bm D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MCK MB CLKB bm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFC MB CLKBB fm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFB fm M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MI M MB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_MIN VPWR D am VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MCK am CLKBB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFC em CLKB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFB VPWR M em VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MI VPWR MB M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_SIN bs M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SCK S CLKBB bs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFC S CLKB fs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFB fs SB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SI SB S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_SIN VPWR M as VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SCK as CLKB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFC es CLKBB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFB VPWR SB es VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_Q Q S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_Q VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_DL1 DDN D bn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_DL2 bn D an VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_DL3 an D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DL1 bp D DDN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DL2 ap D bp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DL3 VPWR D ap VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CIN bc DDN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CCK CQ CLKB bc VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CFC CQ CLKBB fc VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CFB fc CQN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CI CQN CQ VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_CIN VPWR DDN ac VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CCK ac CLKBB CQ VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CFC ec CLKB CQ VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CFB VPWR CQN ec VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CI VPWR CQ CQN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_XN_CQN XN CQN n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_X_CQ X CQ n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_CQ XN CQ n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_X_CQN X CQN n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_A n1 M f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_AN n2 MB f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT1 f1 CLKBB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT2 f2 CLKBB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMP_PRE_X VPWR CLKBB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PRE_XN VPWR CLKBB XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_X VPWR XN X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_XN VPWR X XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_WARN WARN XN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_WARN VPWR XN WARN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

.subckt me_canary_2 CLK D Q WARN VPWR VPB VGND VNB
*.PININFO CLK:I D:I Q:O WARN:O VPWR:B VPB:B VGND:B VNB:B
XMN_CKBB CLKBB CLKB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKBB VPWR CLKB CLKBB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_CKB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKB VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_MIN bm D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MCK MB CLKB bm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFC MB CLKBB fm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFB fm M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MI M MB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_MIN VPWR D am VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MCK am CLKBB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFC em CLKB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFB VPWR M em VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MI VPWR MB M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_SIN bs M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SCK S CLKBB bs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFC S CLKB fs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFB fs SB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SI SB S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_SIN VPWR M as VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SCK as CLKB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFC es CLKBB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFB VPWR SB es VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_Q1 Q S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_Q1 VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_DL1 DDN D bn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_DL2 bn D an VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_DL3 an D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DL1 bp D DDN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DL2 ap D bp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DL3 VPWR D ap VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CIN bc DDN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CCK CQ CLKB bc VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CFC CQ CLKBB fc VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CFB fc CQN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_CI CQN CQ VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_CIN VPWR DDN ac VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CCK ac CLKBB CQ VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CFC ec CLKB CQ VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CFB VPWR CQN ec VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMP_CI VPWR CQ CQN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMN_XN_CQN XN CQN n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_X_CQ X CQ n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_CQ XN CQ n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_X_CQN X CQN n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_A n1 M f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_AN n2 MB f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT1 f1 CLKBB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT2 f2 CLKBB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMP_PRE_X VPWR CLKBB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PRE_XN VPWR CLKBB XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_X VPWR XN X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_XN VPWR X XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_WARN WARN XN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_WARN VPWR XN WARN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_Q2 Q S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_Q2 VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
.ends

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

.subckt me_edff_1 CLK D Q ERR VPWR VPB VGND VNB
*.PININFO CLK:I D:I Q:O ERR:O VPWR:B VPB:B VGND:B VNB:B
XMN_CKBB CLKBB CLKB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKBB VPWR CLKB CLKBB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_CKB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKB VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_MIN bm D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MCK MB CLKB bm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFC MB CLKBB fm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFB fm M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MI M MB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_MIN VPWR D am VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MCK am CLKBB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFC em CLKB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFB VPWR M em VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MI VPWR MB M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_SIN bs M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SCK S CLKBB bs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFC S CLKB fs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFB fs SB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SI SB S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_SIN VPWR M as VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SCK as CLKB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFC es CLKBB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFB VPWR SB es VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_Q Q S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_Q VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_CKB2 CLKB2 CLKBB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_CKB2 VPWR CLKBB CLKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_HIN bh D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HCK SHN CLKBB bh VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HFC SHN CLKB2 fh VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HFB fh SH VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HI SH SHN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_HIN VPWR D ah VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HCK ah CLKB2 SHN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HFC eh CLKBB SHN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HFB VPWR SH eh VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HI VPWR SHN SH VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMN_X_SH X SH n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_SHN XN SHN n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_X_SHN X SHN n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_SH XN SH n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_A n1 SB f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_AN n2 S f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT1 f1 CLKB2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT2 f2 CLKB2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMP_PRE_X VPWR CLKB2 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PRE_XN VPWR CLKB2 XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_X VPWR XN X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_XN VPWR X XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_ERR ERR XN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_ERR VPWR XN ERR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_HIN2 VPWR D ah2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HCK2 ah2 CLKB2 SHN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
.ends

.subckt me_edff_2 CLK D Q ERR VPWR VPB VGND VNB
*.PININFO CLK:I D:I Q:O ERR:O VPWR:B VPB:B VGND:B VNB:B
XMN_CKBB CLKBB CLKB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKBB VPWR CLKB CLKBB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_CKB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_CKB VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_MIN bm D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MCK MB CLKB bm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFC MB CLKBB fm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MFB fm M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_MI M MB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_MIN VPWR D am VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MCK am CLKBB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFC em CLKB MB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MFB VPWR M em VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_MI VPWR MB M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_SIN bs M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SCK S CLKBB bs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFC S CLKB fs VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SFB fs SB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMN_SI SB S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP_SIN VPWR M as VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SCK as CLKB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFC es CLKBB S VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SFB VPWR SB es VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMP_SI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_Q1 Q S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_Q1 VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_Q2 Q S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_Q2 VPWR S Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMN_CKB2 CLKB2 CLKBB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_CKB2 VPWR CLKBB CLKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_HIN bh D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HCK SHN CLKBB bh VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HFC SHN CLKB2 fh VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HFB fh SH VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMN_HI SH SHN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 m=1
XMP_HIN VPWR D ah VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HCK ah CLKB2 SHN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HFC eh CLKBB SHN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HFB VPWR SH eh VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HI VPWR SHN SH VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMN_X_SH X SH n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_SHN XN SHN n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_X_SHN X SHN n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_XN_SH XN SH n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_A n1 SB f1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_AN n2 S f2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT1 f1 CLKB2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMN_FOOT2 f2 CLKB2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.50 nf=1 m=1
XMP_PRE_X VPWR CLKB2 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PRE_XN VPWR CLKB2 XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_X VPWR XN X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PU_XN VPWR X XN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_ERR ERR XN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_ERR VPWR XN ERR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_HIN2 VPWR D ah2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
XMP_HCK2 ah2 CLKB2 SHN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.54 nf=1 m=1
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

.subckt me_saff_1 CLK D Q Q_N VPWR VPB VGND VNB
*.PININFO CLK:I D:I Q:O Q_N:O VPWR:B VPB:B VGND:B VNB:B
XMNF1 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNF2 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNIN X1 D F VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNINB X2 DN F VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNXS SN RN X1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNXR RN SN X2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNSH X1 CLK X2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMPXS VPWR RN SN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPXR VPWR SN RN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPPS VPWR CLK SN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPPR VPWR CLK RN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNDN DN D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPDN VPWR D DN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNQS Q SN m1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMNQQ m1 Q_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMPQS VPWR SN Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMPQQ VPWR Q_N Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMNRR Q_N RN m2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMNRQ m2 Q VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMPRR VPWR RN Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMPRQ VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
.ends

.subckt me_saff_2 CLK D Q Q_N VPWR VPB VGND VNB
*.PININFO CLK:I D:I Q:O Q_N:O VPWR:B VPB:B VGND:B VNB:B
XMNF1 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNF2 F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNIN X1 D F VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNINB X2 DN F VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNXS SN RN X1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNXR RN SN X2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMNSH X1 CLK X2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.52 nf=1 m=1
XMPXS VPWR RN SN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPXR VPWR SN RN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPPS VPWR CLK SN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPPR VPWR CLK RN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNDN DN D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMPDN VPWR D DN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMNQS1 Q SN m1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMNQQ1 m1 Q_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMPQS1 VPWR SN Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMPQQ1 VPWR Q_N Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMNRR1 Q_N RN m2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMNRQ1 m2 Q VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMPRR1 VPWR RN Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMPRQ1 VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMNQS2 Q SN m1b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMNQQ2 m1b Q_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMPQS2 VPWR SN Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMPQQ2 VPWR Q_N Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMNRR2 Q_N RN m2b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMNRQ2 m2b Q VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMPRR2 VPWR RN Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMPRQ2 VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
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

.subckt me_tdlat_1 CLK D Q ERR VPWR VPB VGND VNB
*.PININFO CLK:I D:I Q:O ERR:O VPWR:B VPB:B VGND:B VNB:B
XMNIC a CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNID M D a VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPIC VPWR CLKB b VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPID b D M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNFC c CLKB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNFQ M Q c VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPFC VPWR CLK e VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPFQ e Q M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNCB CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPCB VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNQ Q M VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPQ VPWR M Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNDB DB D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPDB VPWR D DB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNN2A N2 DB s2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNN2B s2 DB VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPN2A p2 DB N2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPN2B VPWR DB p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNN3A N3 N2 s3 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNN3B s3 N2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPN3A p3 N2 N3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPN3B VPWR N2 p3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNN4 N4 N3 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMPN4 VPWR N3 N4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMNFT f CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMNAD m1 D f VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMNA3 X N3 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMNBD m2 DB f VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMNB4 X N4 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPPRE VPWR CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPKEEP VPWR K X VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMNERR ERR X VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPERR VPWR X ERR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
XMNK K X VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPK VPWR X K VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 nf=1 m=1
.ends

