* ---- Retry {{attempt}} of this point after "{{reason}}": simulator options for this
* ---- and the following transients of this process (ensora/spice/runner.py CONVERGENCE)
option {{options}}
