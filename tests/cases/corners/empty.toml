# no corners at all
