patch -p1 -i tests/faults/overlap_sign.patch
