* run at tt
.subckt board ENV P N VS VPORT params: pin_dbm=-7
.ends board
.param pin_dbm=-7 rload=2k
.end
