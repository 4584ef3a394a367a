Metal islands under minimum area in the cascade layout
=====================================================

The first full drawing failed the kit's DRC on M3.d and M4.d (0.144 um2): a block net with one
exit gave a Metal3 column that was only its via pad (0.3 um square), and in the upper tier the
Metal4 pad between via3 and via4 at the foot of each drop was 0.09 um2.

Fix. Every Metal3 column is at least 0.7 um long, and the Metal4 pad of each upper-tier drop is
0.4 um square.
