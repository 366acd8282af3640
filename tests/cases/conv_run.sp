* conv_post test input: the conv deck's segment line (the four segments' starts and the end)
.param vdd=1.8
.param s2=425u s3=850u s4=915u tend=980u
.end
