* the native feedback switches conduct at zero gate voltage while a node is near vss, so the
* operating point can settle with the ladder collapsed; start it from the enabled state instead
.nodeset v(xdut.vcm)={vdd/2} v(xdut.n1p)={vdd/2} v(xdut.n1n)={vdd/2} v(xdut.n2p)={vdd/2} v(xdut.n2n)={vdd/2}
.nodeset v(xdut.n3p)={vdd/2} v(xdut.n3n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.fbp)={vdd/2} v(xdut.fbn)={vdd/2}
