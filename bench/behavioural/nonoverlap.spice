* Behavioural nonoverlap: ideal delays from matched lines, phi2 from ref's falling edge
.subckt nonoverlap ref phi1 phi1b phi2 phi2b ref_d vdd vss
bsharp sharp vss v = v(vdd,vss)*(v(ref,vss) > 0.5*v(vdd,vss) ? 1 : 0)
tgap sharp vss rgap vss z0=50 td=150p
rgapt rgap vss 50
twidth sharp vss rwide vss z0=50 td=1.15n
rwidet rwide vss 50
tlate sharp vss rlate vss z0=50 td=1.3n
rlatet rlate vss 50
tref sharp vss refd vss z0=50 td=100p
rreft refd vss 50
bphi2 phi2 vss v = v(vdd,vss)*((v(rgap,vss) < 0.5*v(vdd,vss)) && (v(rwide,vss) > 0.5*v(vdd,vss)) ? 1 : 0)
bphi1 phi1 vss v = v(vdd,vss)*((v(sharp,vss) < 0.5*v(vdd,vss)) && (v(rlate,vss) > 0.5*v(vdd,vss)) ? 0 : 1)
bphi2b phi2b vss v = v(vdd,vss) - v(phi2,vss)
bphi1b phi1b vss v = v(vdd,vss) - v(phi1,vss)
bref ref_d vss v = v(vdd,vss)*(v(refd,vss) > 0.5*v(vdd,vss) ? 1 : 0)
.ends nonoverlap
