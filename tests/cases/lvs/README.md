Hand-written netgen LVS outcomes (report text + `-json` output) for the verdict
parser `axeron.lvs.lvs_verdict`, shaped after netgen 1.5 output. Each pair is one case:

- `clean`: circuits match uniquely, equal counts, no properties: must pass.
- `property`: "Circuits match uniquely." followed by "Property errors were found"
  (a width off by 25 %): must fail.
- `devcount`: the JSON's last entry has unequal device counts (1 vs 2): must fail, also
  when paired with a report text that claims a unique match (`devcount_clean_text.report`).
- `pins`: one pin without a partner ("(no matching pin)"): must fail even though the
  report ends in "Circuits match uniquely.".
