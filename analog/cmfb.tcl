port inout VDD
port inout VSS
port in OUTP
port in OUTN
port in VCM
port in VBN
port out CMC
port in P1
port in P1B
port in P2
port in P2B
port in HOLD
port in HOLDB

# sense and refresh capacitors
device CCP cap_mim_m3_1 {c0 OUTP c1 CMC} {W 7 L 7 MF 1} {sense cap, about 100 fF}
device CCN cap_mim_m3_1 {c0 OUTN c1 CMC} {W 7 L 7 MF 1} {sense cap, about 100 fF}
device CSP cap_mim_m3_1 {c0 TOPP c1 BOTP} {W 5 L 5 MF 1} {refresh cap, half the sense cap}
device CSN cap_mim_m3_1 {c0 TOPN c1 BOTN} {W 5 L 5 MF 1} {refresh cap, half the sense cap}

# refresh in p1
device MRP1 nfet_01v8_lvt {D TOPP G P1 S VCM B VSS} {W 0.42 L 0.15 nf 1} {refresh to vcm}
device MRP2 pfet_01v8_lvt {D TOPP G P1B S VCM B VDD} {W 0.84 L 0.35 nf 1} {refresh to vcm}
device MRN1 nfet_01v8_lvt {D TOPN G P1 S VCM B VSS} {W 0.42 L 0.15 nf 1} {refresh to vcm}
device MRN2 pfet_01v8_lvt {D TOPN G P1B S VCM B VDD} {W 0.84 L 0.35 nf 1} {refresh to vcm}
device MBP nfet_01v8 {D BOTP G P1 S VBN B VSS} {W 0.42 L 0.15 nf 1} {refresh to vbn}
device MBN nfet_01v8 {D BOTN G P1 S VBN B VSS} {W 0.42 L 0.15 nf 1} {refresh to vbn}

# share in p2
device MTP1 nfet_01v8_lvt {D TOPP G P2 S OUTP B VSS} {W 0.42 L 0.15 nf 1} {share with outp}
device MTP2 pfet_01v8_lvt {D TOPP G P2B S OUTP B VDD} {W 0.84 L 0.35 nf 1} {share with outp}
device MTN1 nfet_01v8_lvt {D TOPN G P2 S OUTN B VSS} {W 0.42 L 0.15 nf 1} {share with outn}
device MTN2 pfet_01v8_lvt {D TOPN G P2B S OUTN B VDD} {W 0.84 L 0.35 nf 1} {share with outn}
device MSP nfet_01v8 {D BOTP G P2 S CMC B VSS} {W 0.42 L 0.15 nf 1} {share with cmc}
device MSN nfet_01v8 {D BOTN G P2 S CMC B VSS} {W 0.42 L 0.15 nf 1} {share with cmc}

# operating point while hold is high
device MHP1 nfet_01v8_lvt {D OUTP G HOLD S VCM B VSS} {W 1 L 0.15 nf 1} {output to vcm in hold}
device MHP2 pfet_01v8_lvt {D OUTP G HOLDB S VCM B VDD} {W 2 L 0.35 nf 1} {output to vcm in hold}
device MHN1 nfet_01v8_lvt {D OUTN G HOLD S VCM B VSS} {W 1 L 0.15 nf 1} {output to vcm in hold}
device MHN2 pfet_01v8_lvt {D OUTN G HOLDB S VCM B VDD} {W 2 L 0.35 nf 1} {output to vcm in hold}
device MHC nfet_01v8 {D CMC G HOLD S VBN B VSS} {W 0.42 L 0.15 nf 1} {cmc to vbn in hold}

