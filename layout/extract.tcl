# Cascade extraction for the benches
crashbackups stop
drc off
if {[catch {
    gds read cascade.gds
    # Flatten first: extracted in its hierarchy, Magic lumps a net's diffusion into one device.
    load cascade
    flatten -dotoplabels cascade_flat
    load cascade_flat
    select top cell
    # every label left (those of the top cell) is a port of the subcircuit
    port makeall
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o cascade_magic.spice
} problem]} {
    puts "extract: failed: $problem"
} else {
    puts "extract: cascade_magic.spice written"
}
quit -noprompt
