* lower half of the divider
.subckt lower a b
rlower a b 1k
.ends
