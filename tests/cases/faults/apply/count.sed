# deliberate test fault, planted count: a sed edit of ota_fd_devices.tcl that says it changes one line and changes two
# (M1 and M2); fault_apply.sh must refuse it.
# lines changed: 1
s/^(  \{M[12] +n) /\1  /
