Deck that writes its output
.include $header
V1 a 0 dc 1
R1 a 0 1k
.control
op
print v(a) > out.txt
.endc
.end
