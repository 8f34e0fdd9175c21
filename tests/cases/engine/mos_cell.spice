* mos_cell.spice : buffer of two MOS inverters for the node walk
.subckt buf a y vpwr vgnd
mn1 mid a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
mp1 mid a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
mn2 y mid vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
mp2 y mid vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
