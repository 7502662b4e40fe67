* wilo_npnpair_s with a resistor in the emitter of device A
.subckt wilo_npnpair_s CA CB BA BB E VSS
XQA CA BA EA VSS npn13G2 Nx=1
RA EA E 10
XQB CB BB E VSS npn13G2 Nx=1
.ends
