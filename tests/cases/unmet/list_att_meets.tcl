# an attempt whose figure meets the limit (7.9 <= 8): the row is within reach, the checker stops
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: out of reach} issue 16 \
    attempts {
        {{case: tail sinks 2x longer} 9.3 315245c}
        {{case: tail sinks 4x longer} 7.9 {docs/rx.md#Settling 2026-12-17}}
        {{case: input pair 1.5x wider} 8.7 {docs/rx.md#Open 2026-12-18}}
    } \
    analysis docs/rx.md#Open
fault halfpair value {NOT caught} reason {case: a listed fault} issue 15
