# magic batch: flattens KUTRO_CELL from KUTRO_MAG, saves and extracts it in KUTRO_DIR

set name $env(KUTRO_CELL)
set folder $env(KUTRO_DIR)
if {![file readable $env(KUTRO_MAG)]} {
    puts stderr "flat: no layout at $env(KUTRO_MAG)"
    exit 1
}
addpath [file dirname $env(KUTRO_MAG)]
if {[catch {load $name} message] || [lsearch [cellname list allcells] $name] < 0} {
    puts stderr "flat: $env(KUTRO_MAG) could not be read: $message"
    exit 1
}
select top cell
if {[lindex [box values] 2] <= [lindex [box values] 0]} {
    puts stderr "flat: $env(KUTRO_MAG) holds no shapes"
    exit 1
}
flatten ${name}_flat
load ${name}_flat
file mkdir $folder
cd $folder
save ${name}_flat
extract all
quit -noprompt
