SOA limit cases: the instance of the probe list tests/cases/soa_limits_probes.txt
* Only the probe list comes from this deck: the tests write its raw files by
* hand, each pair just past or just inside its card.
Xt hd hg hs hb ld lg ls lb soa_limits
.end
