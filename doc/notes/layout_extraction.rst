Extracting the cascade for the benches
======================================

Lumped diffusion. The first extraction of build/layout/cascade.gds in its hierarchy gave one
finger of the replica stack 225 um2 of source area and 1.46 mm of perimeter on the vrep net, and
the next finger none, where the flat extraction gives each finger 1.7 um2. Magic, when it extracts
a hierarchy, lumps a net's diffusion from the subcells onto one device, which would load vrep with
a few hundred femtofarads of junction that no device has.

Fix. layout/extract.tcl flattens the cascade before it extracts, as signoff's own extraction does.
The devices then carry the same areas as in signoff extract's netlist, and the merged netlists of
both routes hold the same 119 devices and the same 534 capacitors (3.01 pF).

The rectifier fault refused. The planted fault that swaps one pair's gates in every rectifier was
first written against the layout script alone. signoff then refused the extracted netlist ("is not
an extraction of this cell: devices wired differently"), so channel_ripple failed as not
measured, and the fault was caught by the wrong check.

Fix. The patch swaps the same gates in cells/rectifier.spice and cells/rectifier_in.spice as well,
so lvs still matches and the ripple bench measures the broken circuit: 33.8 and 41.8 mV at
typical (signoff sim on a patched copy, extracted), against at most 0.33 mV without it.

A stale main-job log. ``make channel`` follows the bench's log while it runs, and on a second call
it printed the previous run's figures first (a span of 376.12 mV from the schematic), because tail
started before signoff emptied the folder.

Fix. The target removes build/channel before it starts the bench.
