# Small deck for tests/test_rules.py, shaped like the IHP SG13G2 rule decks.

# Rule Act.a: Min. Activ width is 0.15µm
act_a_value = drc_rules['Act_a'].to_f
acta_l1 = activ_drw.width(act_a_value.um, euclidian)
acta_l1.output('Act.a', "5.5. Act.a : Min. Activ width : #{act_a_value} µm")

# Loop rule: expands to M2.e and M3.e
mets_lay = [metal2_drw, metal3_drw]
metal_start_index = 2
mets_lay.each_with_index do |met_lay, index|
  met_no = index + metal_start_index
  mn_e_value = drc_rules['Mn_e'].to_f
  mn_e_width = drc_rules['Mn_e_w'].to_f / 2
  mn_e_l = met_lay.space(mn_e_value.um, euclidian)
  mn_e_l.output("M#{met_no}.e",
                "5.17. M#{met_no}.e wider than #{mn_e_width} µm is #{mn_e_value} um")
end

# Maximal-deck style: value printed in the text, linked by name
polygons_gat_c = lambda do
  gatpoly.enclosing(activ, 0.18.um)
end.().output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18")

# No value at all
cont_g.output('Cnt.g', 'Cont must be within Activ or GatPoly')
