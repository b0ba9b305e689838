RC low-pass driven by an altered DC source
vdrive drive 0 dc 0
r1 drive out 1k
c1 out 0 1n
.save v(out)
.end
