rppd without pSD in Magic's GDS
===============================

While the cascade's blocks were first checked one by one, a single Magic session drew every block
and wrote each one to a GDS file of its own, ten files in all. In the eighth (the common-mode
replica, one rppd of w=1u l=49.6u beside its tail row) the rppd cell carried pSD on its guard ring
only and not over the body. The kit's deck reported EXTB.c (EXTBlock closer than 0.31 um to pSD)
at the ring, and the LVS found no rppd. The same cell written by a fresh session, and the same
rppd in the stage blocks of the first session, had pSD over the whole body. The cause inside Magic
was not traced.

Fix. layout/cascade.tcl draws every block and then writes one GDS, of the cascade, per session.
If you add a probe that writes several cells, start Magic once for each file.
