# Flow report cases

The session logs, the empty DRC report and route_metrics_0.json are copied from a run of `bash flow/run.sh`. The pair route_drc_8.rpt and route_metrics_8.json comes from the same block with detailed routing stopped after its second iteration (`DETAILED_ROUTE_ARGS='-droute_end_iter 1 -verbose 1'`), when eight violations were left.
