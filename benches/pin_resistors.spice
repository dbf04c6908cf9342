* Neefil testbench code pins, 1 kOhm from each driver

ren0 en0d en0 1k
ren1 en1d en1 1k
ren2 en2d en2 1k
ren3 en3d en3 1k
ren4 en4d en4 1k
ren5 en5d en5 1k
rfine0 fine0d fine0 1k
rfine1 fine1d fine1 1k
rfine2 fine2d fine2 1k
rfine3 fine3d fine3 1k
