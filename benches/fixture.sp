.subckt iref_source OUT VDDB VSSB
* ideal 5 uA mirrored by kit pmos, so the pin can rise to vdd when the macro opens it
Iref DREF VSSB 5u
XP1 DREF DREF VDDB VDDB sg13_hv_pmos w=4u l=2u ng=1
XP2 OUT DREF VDDB VDDB sg13_hv_pmos w=4u l=2u ng=1
.ends iref_source

.subckt adc_load OUT VCM VSS
XR1 OUT VCM VSS rppd w=1u l=38.65u
C1 OUT VCM 1p
.ends adc_load

.subckt trim_drive TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS code=32
* static code, each bit through 1 kohm. Code 32 is where a trimmed part sits, and its dac adds 20 nA
* in the direction of the ambient current, so a bench at this code sees the output a trimmed part has.
V0 D0 VSS {vdd*(floor(code/1)-2*floor(code/2))}
V1 D1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
V2 D2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
V3 D3 VSS {vdd*(floor(code/8)-2*floor(code/16))}
V4 D4 VSS {vdd*(floor(code/16)-2*floor(code/32))}
V5 D5 VSS {vdd*(floor(code/32)-2*floor(code/64))}
R0 D0 TRIM0 1k
R1 D1 TRIM1 1k
R2 D2 TRIM2 1k
R3 D3 TRIM3 1k
R4 D4 TRIM4 1k
R5 D5 TRIM5 1k
.ends trim_drive
