* ==============================================================================
* no_devices.spice : a cell subcircuit that holds capacitors only
* ==============================================================================

.subckt fs_pairs_empty A B VGND VNB VPB VPWR
C1 A VGND 1f
C2 B VGND 1f
.ends fs_pairs_empty
