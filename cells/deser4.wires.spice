* wire loads: none yet
