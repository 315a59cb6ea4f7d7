# One kit MIM unit with no wiring of ours, to show the capacitance that
# Magic extracts beside the device. Run in batch Magic from the project's
# root; the netlist goes to build/lone_unit/lone_flat.spice.

set side 27
set work [file join [pwd] build lone_unit]
file mkdir $work
cd $work

cellname create lone
load lone
select top cell
edit
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $side l $side

select top cell
flatten lone_flat
load lone_flat
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice
quit -noprompt
