* ----------------------------------------------------------------------------
* diff_model_blocks.spice  nested blocks for the flattening cases
* ----------------------------------------------------------------------------

* leaf block with a kit resistor, a wiring capacitance and a node on ground
.SUBCKT leaf a b vss
xr1 a mid vss sky130_fd_pr__res_high_po_0p35
+ l=2
cw mid 0 0.5f
xm1 b mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ENDS leaf

* a block of blocks, one element of its own
.subckt pair x y vss
xl1 x y vss leaf
l1 y vss 1n
.ends pair

.subckt top in out vss
xp  in out vss pair
xl2 out in vss leaf
.ends top

* instance parameters, which flatten does not read
.subckt with_parameters in vss
xl in in vss leaf scale=2
.ends with_parameters

* a block with parameters in its head
.subckt sized a b vss w=1
xr a b vss sky130_fd_pr__res_high_po_0p35 l={w}
.ends sized

.subckt uses_sized in vss
xs in vss vss sized
.ends uses_sized

* two nodes for the three ports of leaf
.subckt short_instance in vss
xl in vss leaf
.ends short_instance

* a block that holds itself
.subckt loop a vss
xa a vss loop
.ends loop
