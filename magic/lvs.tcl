# LVS extraction of {CELL}

# Read the layout
gds read {GDS}
if {[lsearch -exact [cellname list allcells] {CELL}] < 0} {
    puts stdout "lvs: {CELL} is not a cell of the GDS file"
    quit -noprompt
}
load {CELL}

# Rename repeated labels on unconnected parts. Magic joins nodes of one name
# otherwise, which hides an open between two pin shapes of one port.
extract unique

# Extract every cell into this folder
extract path .
extract all

# Write one subcircuit per cell
ext2spice lvs
ext2spice hierarchy on
ext2spice -o {CELL}.spice {CELL}
quit -noprompt
