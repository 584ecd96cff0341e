* pair schematic for the tests of merge_fingers.py
.subckt pair in ref da db tail vss
xmin    da  in   tail tail sg13_lv_pmos w=20u l=0.2u ng=2   $ input side
xmref   db  ref  tail tail sg13_lv_pmos w=20u l=0.2u ng=2   $ matches xmin
xmlong  db  ref  tail tail sg13_lv_pmos w=10u l=0.4u ng=1
xrload  da  vss  vss  rppd w=20u l=19.2u b=0
.ends pair
