package require json

set root $env(KAYGAP_ROOT)
set cell $env(KAYGAP_CELL)
set handle [open $env(KAYGAP_SIZING)]
set sizing [json::json2dict [read $handle]]
close $handle
