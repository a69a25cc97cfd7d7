# deliberate test fault, planted nothing: a sed edit that matches no line of the file (it applies to nothing);
# fault_apply.sh must refuse it.
# lines changed: 0
s/^NO LINE STARTS LIKE THIS$/x/
