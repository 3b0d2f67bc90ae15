Matched 6 dB pi attenuator, S-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in 0 150.48
R2 in out 37.35
R3 out 0 150.48
V2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 20 0.1e9 10e9
wrdata sp_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 9 2.40e9 2.48e9
wrdata sp_band.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
