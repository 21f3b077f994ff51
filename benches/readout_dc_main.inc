* second start for the readout's DC deck: the main stage, which is out of the sampling loop
* and free to rail at DC, near its working point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.mia)={vdd-0.53} v(xdut.mib)={vdd-0.53}
+ v(xdut.xamp.xcore.xmain_xa)=0.4 v(xdut.xamp.xcore.xmain_xb)=0.4
