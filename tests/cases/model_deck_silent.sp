Deck that runs cleanly and writes nothing
.include $header
V1 a 0 dc 1
R1 a 0 1k
.control
op
.endc
.end
