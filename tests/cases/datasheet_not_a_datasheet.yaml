# Valid YAML that is no CACE datasheet: a list of corners, as someone might paste from the lock.
- name: tt
  process: tt
  vdd: 1.2
  temp: 27
- name: ss_cold_low
  process: ss
  vdd: 1.08
  temp: 0
