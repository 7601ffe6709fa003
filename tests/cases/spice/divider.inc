* upper half of the divider, lower half included by a relative path
.include parts/lower.inc

.subckt divider top middle bottom
rupper top middle 1k
xlower middle bottom lower
.ends
