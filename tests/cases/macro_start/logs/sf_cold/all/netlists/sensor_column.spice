* sensor_column, extracted by Magic
