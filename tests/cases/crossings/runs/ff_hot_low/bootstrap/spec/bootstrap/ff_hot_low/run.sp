* run at ff, 1.7 V, 85 C, res low, cap low
