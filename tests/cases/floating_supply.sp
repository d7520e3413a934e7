* Level shifter bank whose arrayed instances leave their supply ports on unconnected nets, for the floating_supply mend test
.SUBCKT shifter_bank A B C Y1 Y2 Y3 VHI VLO VSS
XI1 A Y1 VHI VLO VSS shifter
XI2 B Y2 VHI VLO VSS shifter
XI3<0> C Y3 net5<0> net6<0> net7<0> shifter
XI4 A spare VHI VLO VSS shifter
.ENDS shifter_bank
.SUBCKT shifter IN OUT VPWR VLV VGND
*.PININFO IN:I OUT:O VPWR:I VLV:I VGND:I
XM1 mid IN VLV VLV sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM2 mid IN VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM3 OUT mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XM4 OUT mid VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ENDS shifter
.SUBCKT split_bank A B C Y1 Y2 Y3 VHI VHI2 VLO VSS
XI1 A Y1 VHI VLO VSS shifter
XI2 B Y2 VHI2 VLO VSS shifter
XI3 C Y3 net5 VLO VSS shifter
.ENDS split_bank
.SUBCKT lone_shifter A Y VLO VSS
XI1 A Y net1 VLO VSS shifter
.ENDS lone_shifter
