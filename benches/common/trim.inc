* Trim code held behind the 1 kohm source impedance, bit 0 first
.subckt culvet_trim_code B0 B1 B2 B3 params: code=8 high=1.8
V0 D0 0 {high*(floor(code)-2*floor(code/2))}
R0 D0 B0 1k
V1 D1 0 {high*(floor(code/2)-2*floor(code/4))}
R1 D1 B1 1k
V2 D2 0 {high*(floor(code/4)-2*floor(code/8))}
R2 D2 B2 1k
V3 D3 0 {high*(floor(code/8)-2*floor(code/16))}
R3 D3 B3 1k
.ends culvet_trim_code
