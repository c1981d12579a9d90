# out of reach, this run's 9.0 better than every attempt (9.5, 9.2, 9.8): best=9;
# the fault without attempts (make release refuses for it alone)
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: out of reach} issue 16 \
    attempts {
        {{case: tail sinks 2x longer} 9.5 315245c}
        {{case: tail sinks 4x longer} 9.2 {docs/rx.md#Settling 2026-12-17}}
        {{case: input pair 1.5x wider} 9.8 315245c}
    } \
    analysis docs/rx.md#Open
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
