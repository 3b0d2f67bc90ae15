Deck whose analysis asks for a node that does not exist
.include $header
V1 a 0 dc 1
R1 a 0 1k
.control
op
let lost = v(nowhere)
print lost > out.txt
.endc
.end
