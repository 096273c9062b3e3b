// ==============================================================================
// params.cpp: model parameter set reader
// ==============================================================================

#include "params.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

const char* const contract[] = {
    "vddq",          "seg_pu_ohm",      "seg_pd_ohm",     "zq_resistor_ohm", "zq_divider_v",
    "zq_offset_v",   "read_dt",         "read_rise_v",    "read_fall_v",     "write_dt",
    "write_rise_v",  "write_fall_v",    "vref_dq_v",      "vref_dqs_v",      "vref_wake_dt",
    "vref_wake_frac", "rx_bias_start_s", "strobe_rise_s", "strobe_fall_s",   "dly_s",
    "slicer_offset_v", "slicer_min_v",  "noise_v_rms",    "jitter_s_rms",
};

bool good_name(const std::string& name)
{
    if (name.empty() || !std::islower(static_cast<unsigned char>(name[0]))) return false;
    for (char c : name) {
        if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    }
    return true;
}

// The same numbers as Python's float(): decimal with an optional exponent,
// underscores only between digits, and the words inf and nan in any case.
bool parse_number(std::string field, double& value)
{
    for (size_t i = 0; i < field.size(); i++) {
        if (field[i] != '_') continue;
        if (i == 0 || i + 1 == field.size() ||
            !std::isdigit(static_cast<unsigned char>(field[i - 1])) ||
            !std::isdigit(static_cast<unsigned char>(field[i + 1])))
            return false;
    }
    std::string plain;
    for (char c : field)
        if (c != '_') plain += c;

    // strtod also takes hexadecimal, which Python refuses
    for (char c : plain)
        if (c == 'x' || c == 'X' || c == 'p' || c == 'P') return false;

    const char* begin = plain.c_str();
    char*       end   = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0';
}

}  // namespace

// ------------------------------------------------------------------------------
// File
// ------------------------------------------------------------------------------

Params Params::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw ParamsError(path + ": cannot open");

    Params      result;
    std::string raw;
    int         number = 0;
    result.path = path;

    while (std::getline(file, raw)) {
        number++;
        std::string line = raw.substr(0, raw.find('#'));
        std::istringstream words(line);
        std::string name;
        if (!(words >> name)) continue;

        std::string where = path + ":" + std::to_string(number) + ": ";
        if (!good_name(name)) throw ParamsError(where + "bad parameter name '" + name + "'");
        if (result.entries.count(name)) throw ParamsError(where + name + " given twice");

        std::vector<double> values;
        std::string field;
        while (words >> field) {
            double value;
            if (!parse_number(field, value))
                throw ParamsError(where + name + " has a value that is not a number");
            if (!std::isfinite(value)) throw ParamsError(where + name + " has a value that is not finite");
            values.push_back(value);
        }
        if (values.empty()) throw ParamsError(where + name + " has no values");
        result.entries[name] = values;
    }
    if (result.entries.empty()) throw ParamsError(path + ": no parameters");
    return result;
}

// ------------------------------------------------------------------------------
// Entries
// ------------------------------------------------------------------------------

const std::vector<double>& Params::find(const std::string& name) const
{
    auto entry = entries.find(name);
    if (entry == entries.end()) throw ParamsError(path + ": parameter " + name + " missing");
    return entry->second;
}

double Params::scalar(const std::string& name) const
{
    const auto& values = find(name);
    if (values.size() != 1)
        throw ParamsError(path + ": parameter " + name + " has " + std::to_string(values.size()) + " values, not one");
    return values[0];
}

const std::vector<double>& Params::table(const std::string& name, size_t count) const
{
    const auto& values = find(name);
    if (count ? values.size() != count : values.size() < 2) {
        std::string wanted = count ? std::to_string(count) : std::string("at least 2");
        throw ParamsError(path + ": parameter " + name + " has " + std::to_string(values.size()) +
                          " values, not " + wanted);
    }
    return values;
}

void Params::finish() const
{
    for (const auto& entry : entries) {
        bool known = false;
        for (const char* name : contract) known = known || entry.first == name;
        if (!known) throw ParamsError(path + ": parameter " + entry.first + " is not read by the model");
    }
}
