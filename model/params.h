// ==============================================================================
// params.h: model parameter set reader
// ==============================================================================

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

class ParamsError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Params {
public:
    static Params read(const std::string& path);

    double scalar(const std::string& name) const;

    // count 0 takes any length of at least two
    const std::vector<double>& table(const std::string& name, size_t count = 0) const;

    // Every name in the file must be one that the model reads
    void finish() const;

    std::string path;

private:
    const std::vector<double>& find(const std::string& name) const;

    std::map<std::string, std::vector<double>> entries;
};
