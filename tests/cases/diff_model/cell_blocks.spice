* ----------------------------------------------------------------------------
* cell_blocks.spice  nested blocks for the flattening cases
* ----------------------------------------------------------------------------

.subckt blk a b vss
xr1 a mid vss sky130_fd_pr__res_high_po_0p35 l=2
xm1 mid a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends blk

.subckt outer x y vss
xb1 x y vss blk
c1 y vss 1f
.ends outer

.subckt top in out vss
xo  in out vss outer
xb2 out in vss blk
.ends top
