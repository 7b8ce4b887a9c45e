* clockgen top level
* each block has supply pins of its own, so that its current is measured and the vco's supply stays quiet

.subckt clockgen REFIN CKOUTP CKOUTN S B0 B1 B2 B3 VCO_EN I0 I1 I2 I3 PT0 PT1 PT2 PT3 PRESET
+ CLK100 FBQ0 FBQ1
+ VDD33_VCO VDD33_PS VDD33_PC VDD33_SC VDD33_C2C VDD33_DRV VDD33_BIAS VDD33_CP
+ VDD_VCO VDD_PS VDD_SC VDD_C2C VDD_REF VDD_PFD VDD_CP VDD_D4R VDD_D4F VDD_BIAS VSS

* reference path
xrefbuf REFIN REFCK VDD_REF VSS refbuf
xd4ref REFCK CLK0 CLK100 VDD_D4R VSS div4
xpfd REFCK FBCK UP UPB DN DNB VDD_PFD VSS pfd
xcp UP UPB DN DNB I0 I1 I2 I3 PRESET VMID IBCP VCP VDD33_CP VDD_CP VSS cp
xlf VCP VTUNE VSS lf

* oscillator and output
xvco TANKP TANKN VTUNE B0 B1 B2 B3 VCO_EN VBN VBVAR PSP PSN DRP DRN VDD33_VCO VDD_VCO VSS vco
xcoil TANKP TANKN VDD33_VCO VSS coil
xdrv DRP DRN CKOUTP CKOUTN VBN VDD33_DRV VSS drv

* feedback path
xps PSP PSN MCP MCN PT0 PT1 PT2 PT3 PCKP PCKN VBN VDD33_PS VDD_PS VSS prescaler
xpc PCKP PCKN FBP FBN FRP FRN VBN VDD33_PC VSS pcount
xsc PCKP PCKN FRP FRN S MCP MCN VBN VDD33_SC VDD_SC VSS scount
xc2c FBP FBN FBCK VBN VDD33_C2C VDD_C2C VSS cml2cmos
xd4fb FBCK FBQ0 FBQ1 VDD_D4F VSS div4

* bias
xbias VBN IBCP VMID VBVAR VDD33_BIAS VDD_BIAS VSS bias

* wire loads, estimated from a floorplan with the vco beside the prescaler and the logic ports at the edge
cw_refck REFCK VSS 15f $ wire
cw_fbck FBCK VSS 15f $ wire
cw_up UP VSS 5f $ wire
cw_dn DN VSS 5f $ wire
cw_upb UPB VSS 5f $ wire
cw_dnb DNB VSS 5f $ wire
cw_vcp VCP VSS 10f $ wire
cw_vtune VTUNE VSS 20f $ wire
cw_psp PSP VSS 8f $ wire
cw_psn PSN VSS 8f $ wire
cw_drp DRP VSS 15f $ wire
cw_drn DRN VSS 15f $ wire
cw_pckp PCKP VSS 10f $ wire
cw_pckn PCKN VSS 10f $ wire
cw_mcp MCP VSS 5f $ wire
cw_mcn MCN VSS 5f $ wire
cw_frp FRP VSS 5f $ wire
cw_frn FRN VSS 5f $ wire
cw_fbp FBP VSS 10f $ wire
cw_fbn FBN VSS 10f $ wire
cw_vbn VBN VSS 150f $ wire
cw_vmid VMID VSS 20f $ wire
cw_ibcp IBCP VSS 20f $ wire
cw_vbvar VBVAR VSS 20f $ wire
.ends clockgen
