# out of reach: the FAIL and the fault, each with analysis and three recorded
# attempts (records: the project's first commit, dated notes); the run passes and
# prints them out_of_reach, best= the lowest of 9.3, 8.4, 8.7 and this run's 9.0
# (nf_gm <= 8); make release does not refuse for them
figure nf_gm corner tt temp 27 view sch value 9.0 reason {case: out of reach} issue 16 \
    attempts {
        {{case: tail sinks 2x longer} 9.3 315245c}
        {{case: tail sinks 4x longer} 8.4 {docs/rx.md#Settling 2026-12-17}}
        {{case: input pair 1.5x wider} 8.7 {docs/rx.md#Open 2026-12-18}}
    } \
    analysis docs/rx.md#Open
fault halfpair value {NOT caught} reason {case: out of reach} issue 15 \
    attempts {
        {{case: offset pair at half width} {supp_blk 17.2 dB} 315245c}
        {{case: a second pair at half width} {supp_blk 17.0 dB} {docs/rx.md#Settling 2026-12-17}}
        {{case: the level shifters trimmed} {supp_blk 16.9 dB} {docs/rx.md#Open 2026-12-18}}
    } \
    analysis docs/rx.md#Settling
