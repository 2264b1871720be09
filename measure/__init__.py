"""Measurements that the post commands of the benches make on ngspice data files."""
