# planted for the test faults_no_switch_in_product: a layout script that still reads a fault switch (one line of the
# ota_fd layout script before its faults became patches); the scan must name it
set fault [expr {[info exists env(OTA_FD_FAULT)] ? $env(OTA_FD_FAULT) : "none"}]
