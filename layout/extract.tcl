# ------------------------------------------------------------------------------
# extract.tcl  capacitance extraction of the drawn array
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl

set build build/layout
file mkdir $build/extract

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
gds readonly true
gds read $build/spelk_array.gds
load spelk_array
select top cell

# ------------------------------------------------------------------------------
# Extraction, flat, every coupling kept
# ------------------------------------------------------------------------------
extract path $build/extract
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -p $build/extract -o $build/spelk_array.magic.spice spelk_array
quit -noprompt
