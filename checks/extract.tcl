# magic batch: extracts KUTRO_CELL from KUTRO_GDS into KUTRO_DIR

set name $env(KUTRO_CELL)
set folder $env(KUTRO_DIR)
file mkdir $folder
if {[catch {gds read $env(KUTRO_GDS)} message] || [lsearch [cellname list allcells] $name] < 0} {
    puts stderr "extract: $env(KUTRO_GDS) holds no cell $name"
    exit 1
}
load $name
extract path $folder
extract all
quit -noprompt
