* pad to diode ring, short strap between the two clamps
