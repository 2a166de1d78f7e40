# two extractions for layout/cap_split.py, run in build/layout: the whole cell cell by cell, and its devices alone
crashbackups stop
drc off
gds read ota.gds
load ota
extract do local
extract no resistance
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o split_cells.spice

edit
select top cell
erase
select clear
extract all
ext2spice hierarchy off
ext2spice -o split_devices.spice
quit -noprompt
