Probe generator case
.include tests/cases/npn_probes/cells.spice
.include nodes.inc
.param vc1 = 1.4
.param vc2 = 1.2
.param vc3 = 0.9
Vc1 c1 0 {vc1}
Vc2 c2 0 {vc2}
Vc3 c3 0 {vc3}
Vb b 0 1.5
Vea ea 0 0.2
Veb eb 0 0.1
Xpair c1 c2 b ea eb 0 npn_pair
Xsingle c3 b 0 0 npn13G2
.control
save $npn_nodes
op
.endc
.include probes.inc
.end
