* startup_post test input: the startup deck's release line
.param vdd=1.8
.param trel=15u tend=90u
.end
