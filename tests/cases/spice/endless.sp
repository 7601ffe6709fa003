* a deck whose control loop never ends
v1 a 0 1
r1 a 0 1k
.control
let n = 0
while n >= 0
let n = n + 1
end
.endc
.end
