* noise bench test case: a source that X and IN share, and one that only X sees
* R1 and C1 set node IN (kT/C1 at IN); C2 hangs X from IN, so R1 moves X as it moves IN; R2 charges
* C2 from IN's side. V(X) - V(IN) holds R2's kT/C2 alone.
.temp 27
Vsrc src 0 dc 0 ac 1
R1 src in 1k
C1 in 0 1n
R2 in x 1k
C2 x in 1n
